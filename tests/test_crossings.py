import shutil
from pathlib import Path

import pytest

from lavco import crossings
from lavco.config import entries

CASES = Path(__file__).parent / "cases" / "crossings"
ROWS = entries("spec", "tests/cases/crossings/rows.toml")

STRESS = crossings.Case("stress_fast_cold", "stress", "fast_hot", (("temp", -40),))
STARTUP = crossings.Case("startup_lp_fast_hot_low", "startup_lp", "fast_hot", (("vdd", 1.08),))
MISMATCH = crossings.Case("startup_lp_mismatch_slow_hot", "startup_lp", "slow_hot", samples=3)
COLD_SWAP = crossings.Case("tune_slow_bcs_cold", "tune", "slow_bcs_cold", config=crossings.CROSSINGS_CONFIG)
HOT_SWAP = crossings.Case("tune_fast_wcs_hot", "tune", "fast_wcs_hot", config=crossings.CROSSINGS_CONFIG)


def read(name, case, returncode=1, stdout=None, folder=None):
    text = (CASES / name / "stdout.txt").read_text() if stdout is None else stdout
    return crossings.read_case(case, text, folder or CASES / name / "out", ROWS, returncode)


def verdicts(outcome):
    return {verdict.row: verdict for verdict in outcome.verdicts}


def copy(name, tmp_path):
    shutil.copytree(CASES / name / "out", tmp_path / "out")
    return tmp_path / "out"


# stress run with a miss

def test_stress_figures_and_verdicts():
    outcome = read("stress_fast_cold", STRESS)
    assert outcome.figures["stress fast_hot temp=-40.0"]["lv_max_v"] == pytest.approx(1.335)
    found = verdicts(outcome)
    assert not found["stress_lv"].met and found["stress_lv"].value == pytest.approx(1.335)
    assert found["stress_hv"].met and found["stress_substrate"].met
    assert not outcome.met
    assert any(note.startswith("worst lv device: xload.xmtn") for note in outcome.notes)


def test_stress_rows_bind_at_a_crossing_of_fast_hot_only():
    binding, measured = crossings.rows_of(STRESS, ROWS)
    assert {row["name"] for row in binding} == {"stress_lv", "stress_hv", "stress_substrate"}
    other = crossings.Case("stress_slow", "stress", "slow_cold")
    binding, measured = crossings.rows_of(other, ROWS)
    assert not binding and len(measured) == 3


def test_power_binds_only_at_typical_and_passive_swaps_bind_tuning():
    binding, measured = crossings.rows_of(STARTUP, ROWS)
    assert "power_lp" in {row["name"] for row in measured}
    assert "startup_lp_mismatch" not in {row["name"] for row in binding + measured}
    binding, measured = crossings.rows_of(COLD_SWAP, ROWS)
    assert {row["name"] for row in binding} == {"tune_low", "tune_high", "tune_overlap"}


def test_a_met_row_with_exit_status_zero_is_consistent():
    text = (CASES / "stress_fast_cold" / "stdout.txt").read_text()
    with pytest.raises(crossings.CrossingsError, match="exited with 0"):
        read("stress_fast_cold", STRESS, returncode=0, stdout=text)


# start-up met, tuning missed or without a figure

def test_startup_met_at_a_crossing():
    outcome = read("startup_lp_fast_hot_low", STARTUP)
    found = verdicts(outcome)
    assert set(found) == {"startup_lp", "buffer_lp", "iref_pin_lp"}
    assert found["startup_lp"].value == pytest.approx(48.209) and found["buffer_lp"].value == pytest.approx(330.141)
    assert outcome.figures["startup_lp fast_hot vdd=1.08"]["amplitude_mv"] == pytest.approx(164.71, rel=1e-4)
    assert ("power_lp", pytest.approx(3.08118), "mW", ["typical"]) in outcome.measured
    assert outcome.met


def test_a_missed_band_edge_from_a_shortened_summary():
    outcome = read("tune_slow_bcs_cold", COLD_SWAP)
    found = verdicts(outcome)
    assert not found["tune_low"].met and found["tune_low"].value == pytest.approx(2.41981)
    assert found["tune_high"].met and found["tune_overlap"].met
    figures = outcome.figures["tune slow_bcs_cold"]
    assert figures["f_low_lp_ghz"] == pytest.approx(2.41981) and figures["f_low_ln_ghz"] == pytest.approx(2.39213, rel=1e-4)
    assert not outcome.met


def test_a_case_without_a_figure_is_not_met():
    outcome = read("tune_fast_wcs_hot", HOT_SWAP)
    found = verdicts(outcome)
    assert all(not verdict.met and verdict.value is None for verdict in found.values())
    assert "f_low_ghz = number" in found["tune_low"].reason and "(only:" not in found["tune_low"].reason
    assert any("lp band 0 at vtune lo has no carrier" in note for note in outcome.notes)
    assert not outcome.met


def test_a_binding_row_that_signoff_left_out_is_not_met():
    text = "\n".join(line for line in (CASES / "startup_lp_fast_hot_low" / "stdout.txt").read_text().splitlines()
                     if not line.startswith("row iref_pin_lp"))
    outcome = read("startup_lp_fast_hot_low", STARTUP, stdout=text)
    found = verdicts(outcome)
    assert not found["iref_pin_lp"].met and "no row line" in found["iref_pin_lp"].reason
    assert found["startup_lp"].met and not outcome.met


def test_a_crashed_run_is_not_met_with_its_reason():
    outcome = crossings.read_case(STARTUP, "", CASES / "startup_lp_fast_hot_low" / "out", ROWS, 2,
                                  "signoff: there is no corner nokit\n")
    assert outcome.verdicts and not any(verdict.met for verdict in outcome.verdicts)
    assert all("there is no corner nokit" in verdict.reason for verdict in outcome.verdicts)
    assert not outcome.met


def test_a_failed_run_line_is_kept_as_its_fault():
    runs, rows = crossings.parse_stdout("startup_lp fast_hot vdd=1.08: ngspice: timestep too small; see run.log\n")
    assert runs["startup_lp fast_hot vdd=1.08"] == "ngspice: timestep too small; see run.log"
    assert not rows


# mismatch spread

def test_mismatch_spread_in_any_sample_order():
    outcome = read("mismatch", MISMATCH, returncode=0)
    least, mean, greatest, count = outcome.spread["t90_ns"]
    assert (least, mean, greatest, count) == (58, pytest.approx(64), 70, 3)
    least, mean, greatest, count = outcome.spread["amplitude_mv"]
    assert (least, mean, greatest, count) == (160, pytest.approx(166), 172, 3)
    found = verdicts(outcome)
    assert found["startup_lp_mismatch"].met and found["startup_lp_mismatch"].value == 70
    assert outcome.met


def test_a_sample_without_a_figure_is_counted(tmp_path):
    folder = copy("mismatch", tmp_path)
    (folder / "spec" / "startup_lp" / "slow_hot_sample_2" / "post.log").write_text("power_mw = 3.4\n")
    outcome = read("mismatch", MISMATCH, returncode=0, folder=folder)
    assert outcome.spread["t90_ns"] == (58, pytest.approx(61), 64, 2)


def test_a_missing_sample_run_fails(tmp_path):
    folder = copy("mismatch", tmp_path)
    shutil.rmtree(folder / "spec" / "startup_lp" / "slow_hot_sample_3")
    with pytest.raises(crossings.CrossingsError, match="2 sample runs, expected 3"):
        read("mismatch", MISMATCH, returncode=0, folder=folder)


# garbled or disagreeing inputs

def test_a_garbled_line_fails():
    text = (CASES / "stress_fast_cold" / "stdout.txt").read_text() + "Traceback (most recent call last)\n"
    with pytest.raises(crossings.CrossingsError, match="not read"):
        read("stress_fast_cold", STRESS, stdout=text)


def test_a_garbled_figure_fails():
    with pytest.raises(crossings.CrossingsError, match="garbled"):
        crossings.parse_summary("lv_max_v=1.3.35, hv_max_v=2.103")


def test_a_garbled_row_value_fails():
    text = (CASES / "stress_fast_cold" / "stdout.txt").read_text().replace("1.335 V (at most 1.32)", "1.335 V at most 1.32")
    with pytest.raises(crossings.CrossingsError, match="row line of stress_lv"):
        read("stress_fast_cold", STRESS, stdout=text)


def test_a_row_that_values_csv_does_not_hold_fails():
    text = (CASES / "stress_fast_cold" / "stdout.txt").read_text().replace("2.103 V (at most 3.6)", "1.203 V (at most 3.6)")
    with pytest.raises(crossings.CrossingsError, match="values.csv"):
        read("stress_fast_cold", STRESS, stdout=text)


def test_a_figure_that_its_log_contradicts_fails():
    text = (CASES / "stress_fast_cold" / "stdout.txt").read_text().replace("hv_max_v=2.103", "hv_max_v=4.206")
    with pytest.raises(crossings.CrossingsError, match="hv_max_v"):
        read("stress_fast_cold", STRESS, stdout=text)


def test_missing_values_file_fails(tmp_path):
    folder = copy("stress_fast_cold", tmp_path)
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(crossings.CrossingsError, match="values.csv is missing"):
        read("stress_fast_cold", STRESS, folder=folder)


def test_a_shortened_summary_keeps_its_figures():
    found = crossings.parse_summary("f_low_ghz=2.21, f_high_ghz=2.66, overlap_mhz=-3.5 and 12 more")
    assert found == {"f_low_ghz": (2.21, 2.21), "f_high_ghz": (2.66, 2.66), "overlap_mhz": (-3.5, -3.5)}


def test_a_spread_and_a_missing_figure_are_read():
    found = crossings.parse_summary("t90_ns=58..70(sigma 6), vpp_mv=none")
    assert found == {"t90_ns": (58, 70), "vpp_mv": None}


# document

def test_document_marks_every_case():
    outcome = read("stress_fast_cold", STRESS)
    skipped = crossings.Outcome(STARTUP, "signoff sim", ran=False)
    broken = crossings.Outcome(MISMATCH, "signoff sim", error="a run line is garbled")
    text = crossings.document([outcome, skipped, broken], ["python3", "-m", "lavco.crossings"], "commit 0000000")
    assert "``python3 -m lavco.crossings``" in text
    assert "not met: outside the limit" in text
    assert "This case was not run for this page." in text
    assert "could not be read, so it counts as not met" in text
