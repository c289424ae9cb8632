import hashlib
import json
import shutil
from pathlib import Path

import pytest

from lavco import datasheet
from lavco.config import CONFIG

CASES = Path(__file__).parent / "cases" / "datasheet"
PENDING = CASES / "pending"


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def copy_run(tmp_path, model=True):
    folder = tmp_path / "build" / "signoff"
    shutil.copytree(CASES / "signoff", folder)
    if not model:
        shutil.rmtree(folder / "lavco" / "spec" / "model")
    return folder


def edit_report(folder, change):
    path = folder / "lavco" / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


def open_run(folder):
    return datasheet.Run(folder, folder / "run.txt", CONFIG, PENDING)


def summary(run, name):
    row = next(row for row in run.rows if row["name"] == name)
    return datasheet.characterise(row, run.values.get(name, {}), run.corner_names, run.drawn, run.pending, run.benches)


@pytest.fixture
def run(tmp_path):
    return open_run(copy_run(tmp_path))


# rows

def test_max_row_met_at_typical_alone(run):
    found = summary(run, "power_ln")
    assert found["min"] == found["typical"] == found["max"] == pytest.approx(4.88933)
    assert found["met"] == "yes" and found["notes"] == []
    assert found["cells"] == {"typical": "4.889", "slow_cold": "", "slow_hot": "", "fast_hot": ""}


def test_min_row_missed_with_its_pending_clause(run):
    found = summary(run, "triode_margin_ln")
    assert found["min"] == pytest.approx(0.047207)
    assert found["typical"] == pytest.approx(0.0903453)
    assert found["max"] == pytest.approx(0.35759)
    assert found["met"] == "no"
    assert found["cells"]["slow_cold"].endswith("✗") and found["cells"]["typical"].endswith("✗")
    assert not found["cells"]["slow_hot"].endswith("✗") and not found["cells"]["fast_hot"].endswith("✗")
    assert found["notes"] == ["pending: 0.047 V at slow_cold against 0.2 V (0.090 V at typical)"]


def test_stretch_row_is_marked_and_missed(run):
    found = summary(run, "pushing_stretch")
    assert found["met"] == "no" and found["notes"] == ["stretch"]
    assert found["min"] == pytest.approx(15.8518) and found["max"] == pytest.approx(161.388)
    assert found["cells"]["typical"] == "15.85" and found["cells"]["slow_cold"] == "161.4 ✗"


def test_mismatch_samples_give_their_worst_and_spread(run):
    found = summary(run, "startup_ln_mismatch")
    assert found["cells"]["typical"] == "8.798 (worst of 5 samples)"
    assert found["min"] == pytest.approx(7.97173) and found["max"] == pytest.approx(8.79794)
    assert found["typical"] is None


def test_a_row_at_a_shifted_temperature_says_so(run):
    found = summary(run, "stress_lv_fast_cold")
    assert found["cells"]["fast_hot"] == "1.405 (at -40 C) ✗"
    assert found["notes"] == ["pending: 1.405 V at ff, -40 C, 1.32 V on the extracted core"]


def test_first_clause_keeps_parentheses_whole():
    assert datasheet.first_clause("not built yet: the model") == "not built yet"
    assert datasheet.first_clause("0.138 V at slow_cold against 0.2 V, for the same cause") == "0.138 V at slow_cold against 0.2 V"
    assert datasheet.first_clause("-0.019 V (0.019 V at typical, 0.103 V at fast_hot), for the same cause") == \
        "-0.019 V (0.019 V at typical, 0.103 V at fast_hot)"


# sources

def test_source_is_model_or_the_extracted_cell(run):
    assert summary(run, "pn_ln")["source"] == "model"
    assert summary(run, "power_ln")["source"] == "extracted lavco_core"
    assert run.drawn == ["lavco_core"]


def test_source_is_schematic_when_the_core_stayed_a_schematic(tmp_path):
    folder = copy_run(tmp_path)
    note = "lavco_core, lavco_coils, lavco_buffer, lavco_div2: simulated from the SPICE netlist, with no layout extracted"
    edit_report(folder, lambda report: report["checks"]["spec"].update(notes=[note]))
    run = open_run(folder)
    assert run.drawn == []
    assert summary(run, "power_ln")["source"] == "schematic"
    assert summary(run, "pn_ln")["source"] == "model"


def test_model_rows_are_not_run_without_the_model_folder(tmp_path):
    folder = copy_run(tmp_path, model=False)
    values = folder / "lavco" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if not line.startswith("pn_ln,")))
    run = open_run(folder)
    found = summary(run, "pn_ln")
    assert found["met"] == "not run" and set(found["cells"].values()) == {"not run"}
    assert all(row["pn"] is None and row["fom"] is None for row in datasheet.merit_rows(run))


# figure of merit

def test_figure_of_merit_against_a_hand_value():
    # -118.2 - 20 log10(2475) + 10 log10(3.7) = -118.2 - 67.8715 + 5.6820
    assert datasheet.figure_of_merit(-118.2, 2.475e9, 3.7) == pytest.approx(-180.3895, abs=1e-3)


def test_figure_of_merit_of_the_run_uses_the_core_power(run):
    rows = {(row["mode"], row["corner"]): row for row in datasheet.merit_rows(run)}
    typical = rows["ln", "typical"]
    # core power 3.12254 mA * 1.2 V = 3.7470 mW, carrier 2.47493 GHz:
    # -118.2 - 67.8713 + 5.7369
    assert typical["power"] == pytest.approx(3.74705, abs=1e-4)
    assert typical["fom"] == pytest.approx(-180.3344, abs=1e-3)
    assert rows["lp", "typical"]["fom"] is None and rows["ln", "slow_cold"]["fom"] is None


def test_a_model_record_of_another_mode_or_a_positive_noise_fails(run):
    path = run.spec / "model" / "typical" / "model_ln.json"
    record = json.loads(path.read_text())
    path.write_text(json.dumps(dict(record, mode="lp")))
    with pytest.raises(datasheet.DatasheetError, match="not of ln at typical"):
        datasheet.read_model(run, "typical", "ln")
    record["figures"]["pn_dbc"] = 118.2
    path.write_text(json.dumps(record))
    with pytest.raises(datasheet.DatasheetError, match="not a negative number"):
        datasheet.read_model(run, "typical", "ln")


def test_phase_noise_plot_is_small(run, tmp_path):
    path = tmp_path / "phase_noise_ln.png"
    datasheet.plot_phase_noise({"typical": datasheet.read_model(run, "typical", "ln")}, "ln", path)
    assert 0 < path.stat().st_size < 80_000


# the run and its sources

def main(folder, tmp_path, *extra):
    return datasheet.main(["--run", str(folder), "--out", str(tmp_path / "datasheet.md"), "--plots", str(tmp_path / "plots"),
                           "--pending", str(PENDING), *extra])


def test_missing_run_id_fails(tmp_path, capsys):
    folder = copy_run(tmp_path)
    (folder / "run.txt").unlink()
    assert main(folder, tmp_path) == 1
    assert "run.txt is missing, so the commit and date of the run are unknown" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()


def test_run_id_without_a_date_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("commit = 9491321\ndirty = no\n")
    with pytest.raises(datasheet.DatasheetError, match="gives no date"):
        datasheet.read_run_id(path)


def test_missing_report_fails(tmp_path, capsys):
    folder = copy_run(tmp_path)
    (folder / "lavco" / "report.json").unlink()
    assert main(folder, tmp_path) == 1
    assert "report.json is missing" in capsys.readouterr().err


def test_stale_input_hash_fails(tmp_path, capsys):
    folder = copy_run(tmp_path)
    edit_report(folder, lambda report: report["inputs"].update({"benches/../cells/lavco.spice": "0" * 64}))
    assert main(folder, tmp_path) == 1
    error = capsys.readouterr().err
    assert "made from other sources than this tree" in error and "cells/lavco.spice differs" in error


def test_inputs_match_sources_here_and_products_beside_the_run(tmp_path):
    folder = copy_run(tmp_path)
    product = tmp_path / "build" / "gds" / "lavco_core.gds"
    product.parent.mkdir(parents=True)
    product.write_bytes(b"drawn core")
    inputs = {"benches/../cells/lavco.spice": sha256("cells/lavco.spice"), "build/gds/lavco_core.gds": sha256(product)}
    edit_report(folder, lambda report: report.update(inputs=inputs))
    assert open_run(folder).checked == {"cells/lavco.spice", "build/gds/lavco_core.gds"}

    product.write_bytes(b"another core")
    with pytest.raises(datasheet.DatasheetError, match="build/gds/lavco_core.gds differs"):
        open_run(folder)


@pytest.mark.parametrize("change", [lambda report: report.pop("inputs"), lambda report: report.update(inputs={})])
def test_a_report_without_inputs_fails(tmp_path, change):
    folder = copy_run(tmp_path)
    edit_report(folder, change)
    with pytest.raises(datasheet.DatasheetError, match="lists no input hashes"):
        open_run(folder)


# tuning

def test_band_carriers_and_gain_from_the_tune_log(run):
    carriers = datasheet.tune_carriers(run, "typical")
    low, high = carriers["ln"]
    assert (low[0], high[0]) == (2.23777, 2.34048)
    assert datasheet.gain(low[0], high[0]) == pytest.approx(146.73, abs=0.01)
    low, high = carriers["lp"]
    assert (low[7], high[7]) == (2.59394, 2.75047)
    assert datasheet.gain(low[7], high[7]) == pytest.approx(223.61, abs=0.01)


def test_a_band_without_a_carrier_stays_empty(run):
    log = run.spec / "tune" / "typical" / "post.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith("f_lp_hi_band3_ghz")))
    low, high = datasheet.tune_carriers(run, "typical")["lp"]
    assert high[3] is None and low[3] == 2.37457


def test_a_printed_gain_over_another_span_fails(run):
    log = run.spec / "tune" / "typical" / "post.log"
    log.write_text(log.read_text().replace("kvco_ln_band2_mhz_per_v = 160.737", "kvco_ln_band2_mhz_per_v = 112.516"))
    with pytest.raises(datasheet.DatasheetError, match="112.516 MHz/V for ln band 2"):
        datasheet.tune_carriers(run, "typical")


def test_tune_without_carriers_or_waveforms_fails(run):
    log = run.spec / "tune" / "typical" / "post.log"
    log.write_text("f_low_ghz = 2.24\n")
    with pytest.raises(datasheet.DatasheetError, match="tune waveforms .* could not be measured: .*tune_ln_lo.txt is missing"):
        datasheet.tune_carriers(run, "typical")


# slow-noise gains

def model_records(run):
    return {mode: {corner: record for corner in run.corner_names
                   if (record := datasheet.read_model(run, corner, mode)) is not None} for mode in datasheet.MODES}


def test_pushing_and_tuning_gain_stand_beside_their_terms(run):
    rows = {(row[0], row[1]): row[2:] for row in datasheet.slow_gain_rows(model_records(run), run.corner_names)}
    assert rows["ln", "typical"] == ["3.1", "74.7", "-27.2", "-136", "-75.1", "-143", "214.9", "-134"]
    assert rows["ln", "slow_cold"] == rows["lp", "typical"] == ["no figure"] * 8


def test_a_term_between_two_offsets_is_read_on_the_log_of_the_offset(run):
    record = datasheet.read_model(run, "typical", "ln")
    assert datasheet.contributor_at(record, "core current", 10 ** 5.5) == pytest.approx(-121.0)
    assert datasheet.contributor_at(record, "varactor control line", 10 ** 6.25) == pytest.approx(-139.0)
    assert datasheet.contributor_at(record, "core current", 1e8) is None
    assert datasheet.contributor_at(record, "bias", 1e6) is None


def test_a_record_without_the_gains_has_no_figure_there(run):
    path = run.spec / "model" / "typical" / "model_ln.json"
    record = json.loads(path.read_text())
    for name in ("pushing_mhz_per_ma", "kvco_mhz_per_v", "gate_gain_mhz_per_v"):
        del record["figures"][name]
    del record["curve"]["contributors"]["core current"]
    path.write_text(json.dumps(record))
    rows = {(row[0], row[1]): row[2:] for row in datasheet.slow_gain_rows(model_records(run), run.corner_names)}
    assert rows["ln", "typical"] == ["3.1", "74.7", "no figure", "no figure", "no figure", "-143", "no figure", "-134"]


@pytest.mark.parametrize("name, value", [("pushing_mhz_per_ma", "-27.2"), ("kvco_mhz_per_v", float("nan")),
                                         ("kvco_mhz_per_v", True), ("core_noise_pa", "74.7")])
def test_a_gain_that_is_not_a_number_fails(run, name, value):
    path = run.spec / "model" / "typical" / "model_ln.json"
    record = json.loads(path.read_text())
    record["figures"][name] = value
    path.write_text(json.dumps(record))
    with pytest.raises(datasheet.DatasheetError, match=f"gives {name} as .*, which is not a number"):
        datasheet.read_model(run, "typical", "ln")
