import math

import numpy as np
import pytest

from lavco import measure

NS = 1e-9
STEP = 10e-12
VDD = 1.2
CARRIER = 2.437e9


def write_wrdata(path, time, vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e")


def logistic(time, final, start, tau, enable):
    """Amplitude that grows as exp(t / tau) from `start` and saturates at `final`."""
    grown = np.clip(time - enable, 0, None)
    return final / np.sqrt(1 + ((final / start) ** 2 - 1) * np.exp(-2 * grown / tau))


def logistic_t90(final, start, tau):
    k = (final / start) ** 2 - 1
    return -tau / 2 * math.log((1 / 0.81 - 1) / k)


def startup_record(folder, side=0.45, tau=8 * NS, enable=5 * NS, supply=-5e-3, output_pp=0.6, amplitude=None, length=205 * NS,
                   iref_pin=0.5):
    time = np.arange(0, length, STEP)
    if amplitude is None:
        amplitude = logistic(time, side, 1e-4, tau, enable)
    phase = 2 * np.pi * CARRIER * time
    dp = VDD + amplitude * np.sin(phase)
    dn = VDD - amplitude * np.sin(phase)
    scale = output_pp / 4 / side
    outp = 0.8 + scale * amplitude * np.sin(phase - 0.3)
    outn = 0.8 - scale * amplitude * np.sin(phase - 0.3)
    divided = 0.3 * np.tanh(4 * np.sin(np.pi * CARRIER * time + 0.2))
    current = np.full_like(time, supply)
    pin = iref_pin + 0.01 * np.sin(phase)
    write_wrdata(folder / "startup.txt", time, [dp, dn, outp, outn, 0.9 + divided, 0.9 - divided, current, pin])
    return time, amplitude


def figures(capsys, arguments):
    code = measure.main(arguments)
    printed = capsys.readouterr().out
    found = {}
    for line in printed.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return code, found


# signal maths

def test_rising_and_falling_crossings_differ():
    time = np.arange(0, 10 * NS, 1e-12)
    pulse = np.where((time % NS) < 0.25 * NS, 1.0, -1.0)
    rising = measure.crossings(time, pulse, 0.0, rising=True)
    falling = measure.crossings(time, pulse, 0.0, rising=False)
    assert rising[0] == pytest.approx(1 * NS, abs=2e-12)
    assert falling[0] == pytest.approx(0.25 * NS, abs=2e-12)


def test_frequency_of_offset_sine():
    time = np.arange(0, 20 * NS, STEP)
    signal = 0.05 + 0.3 * np.sin(2 * np.pi * CARRIER * time + 1.0)
    assert measure.frequency(time, signal, 0, 20 * NS) == pytest.approx(CARRIER, rel=1e-4)


def test_frequency_counts_whole_periods_of_a_narrow_pulse():
    time = np.arange(0, 20 * NS, 1e-12)
    pulse = np.where((time % (1 / 1.2e9)) < 0.1e-9, 1.0, 0.0)
    assert measure.frequency(time, pulse, 0, 20 * NS) == pytest.approx(1.2e9, rel=1e-3)


def test_frequency_needs_a_carrier():
    time = np.arange(0, 20 * NS, STEP)
    assert measure.frequency(time, 1e-3 * np.sin(2 * np.pi * 2e8 * time), 0, 20 * NS) is None


def test_envelope_gives_per_side_amplitude():
    time = np.arange(0, 20 * NS, STEP)
    side = 0.37
    differential = 2 * side * np.sin(2 * np.pi * CARRIER * time)
    envelope_time, pp = measure.envelope(time, differential, 1 / CARRIER)
    amplitude = measure.side_amplitude(pp)
    assert np.mean(amplitude) == pytest.approx(side, rel=5e-3)


def test_rise_time_of_exponential_growth():
    time = np.arange(0, 200 * NS, 0.1 * NS)
    tau = 9 * NS
    amplitude = logistic(time, 0.5, 1e-4, tau, 5 * NS)
    t90 = measure.rise_time(time, amplitude, 0.5, 5 * NS)
    assert t90 == pytest.approx(logistic_t90(0.5, 1e-4, tau), abs=0.2 * NS)


def test_rise_time_takes_the_last_upward_crossing():
    time = np.array([0, 10, 20, 30, 40, 50, 60]) * NS
    amplitude = np.array([0.0, 0.5, 0.95, 0.85, 0.8, 1.0, 1.0])
    t90 = measure.rise_time(time, amplitude, 1.0, 0.0)
    assert t90 == pytest.approx(45 * NS)


def test_settled_check_reads_the_last_two_windows():
    time = np.arange(0, 200 * NS, 0.1 * NS)
    flat = np.full_like(time, 0.4)
    creeping = 0.4 * (1 + 0.003 * (time / NS - 180))
    assert measure.final_amplitude(time, flat, 200 * NS)[1] < 1e-9
    final, change = measure.final_amplitude(time, creeping, 200 * NS)
    assert change == pytest.approx(0.03, rel=0.05)
    assert final == pytest.approx(0.4 * (1 + 0.003 * 10), rel=1e-3)


@pytest.mark.parametrize("values", [[2.30, 2.34], [2.34, 2.30]])
def test_worst_low_edge_is_the_highest(values):
    assert measure.worst_low(values) == 2.34


@pytest.mark.parametrize("values", [[2.55, 2.53], [2.53, 2.55]])
def test_worst_high_edge_is_the_lowest(values):
    assert measure.worst_high(values) == 2.53


@pytest.mark.parametrize("values", [[12e6, -3e6], [-3e6, 12e6]])
def test_worst_overlap_is_the_smallest(values):
    assert measure.worst_overlap(values) == -3e6


# start-up bench

def test_startup_figures(tmp_path, capsys):
    tau = 8 * NS
    startup_record(tmp_path, side=0.45, tau=tau)
    code, found = figures(capsys, ["startup", "--folder", str(tmp_path), "--vdd", str(VDD)])
    assert code == 0
    assert found["t90_ns"] == pytest.approx(logistic_t90(0.45, 1e-4, tau) / NS, abs=0.5)
    assert found["amplitude_mv"] == pytest.approx(450, rel=5e-3)
    assert found["vpp_mv"] == pytest.approx(600, rel=5e-3)
    assert found["f_ghz"] == pytest.approx(CARRIER / 1e9, rel=1e-4)
    assert found["div_ratio"] == pytest.approx(2.0, abs=2e-3)
    assert found["power_mw"] == pytest.approx(VDD * (5e-3 + 50e-6) * 1e3, rel=1e-6)
    assert found["iref_v"] == pytest.approx(0.51, abs=1e-3)


def test_startup_enable_time_is_subtracted(tmp_path, capsys):
    startup_record(tmp_path, tau=8 * NS, enable=25 * NS)
    code, found = figures(capsys, ["startup", "--folder", str(tmp_path), "--vdd", str(VDD), "--enable-ns", "25"])
    assert found["t90_ns"] == pytest.approx(logistic_t90(0.45, 1e-4, 8 * NS) / NS, abs=0.5)


def test_startup_takes_vdd_from_the_environment(tmp_path, capsys, monkeypatch):
    startup_record(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.32")
    code, found = figures(capsys, ["startup"])
    assert found["power_mw"] == pytest.approx(1.32 * 5.05, rel=1e-6)


def test_dead_startup_prints_no_figure(tmp_path, capsys):
    startup_record(tmp_path, side=0.1)
    code, found = figures(capsys, ["startup", "--folder", str(tmp_path), "--vdd", str(VDD)])
    assert code == 0
    assert not {"t90_ns", "vpp_mv", "f_ghz", "div_ratio"} & set(found)
    assert "power_mw" in found


def test_creeping_startup_prints_no_figure(tmp_path, capsys):
    time = np.arange(0, 205 * NS, STEP)
    creeping = logistic(time, 0.3, 1e-4, 8 * NS, 5 * NS) * (1 + 0.002 * np.clip(time / NS - 60, 0, None))
    startup_record(tmp_path, amplitude=creeping)
    code, found = figures(capsys, ["startup", "--folder", str(tmp_path), "--vdd", str(VDD)])
    assert code == 0
    assert not {"t90_ns", "vpp_mv", "f_ghz", "div_ratio"} & set(found)


def test_startup_fails_on_a_missing_file(tmp_path, capsys):
    assert measure.main(["startup", "--folder", str(tmp_path), "--vdd", str(VDD)]) != 0
    assert capsys.readouterr().out == ""


def test_startup_fails_on_a_garbled_file(tmp_path, capsys):
    startup_record(tmp_path, length=60 * NS)
    lines = (tmp_path / "startup.txt").read_text().splitlines()
    lines[100] = lines[100][:40] + " nan?"
    (tmp_path / "startup.txt").write_text("\n".join(lines) + "\n")
    assert measure.main(["startup", "--folder", str(tmp_path), "--vdd", str(VDD)]) != 0
    assert capsys.readouterr().out == ""


def test_startup_fails_on_a_missing_column(tmp_path, capsys):
    time = np.arange(0, 50 * NS, STEP)
    write_wrdata(tmp_path / "startup.txt", time, [np.sin(time)] * 7)
    assert measure.main(["startup", "--folder", str(tmp_path), "--vdd", str(VDD)]) != 0


def test_startup_fails_on_a_supply_current_of_the_wrong_sign(tmp_path, capsys):
    startup_record(tmp_path, supply=+5e-3)
    assert measure.main(["startup", "--folder", str(tmp_path), "--vdd", str(VDD)]) != 0
    assert capsys.readouterr().out == ""


# tune bench

def band_plan(base, step, span, falling):
    """Carrier of each band at vtune low and high; falling means higher vtune gives a lower carrier."""
    low = [base + k * step + (span if falling else 0) for k in range(8)]
    high = [base + k * step + (0 if falling else span) for k in range(8)]
    return low, high


def tune_record(path, frequencies, first_step=70 * NS, slot=30 * NS, side=0.4):
    time = np.arange(0, first_step + 8 * slot + 1 * NS, STEP)
    band = np.clip(((time - first_step) // slot).astype(int), 0, 7)
    carrier = np.asarray(frequencies)[band]
    phase = 2 * np.pi * np.concatenate([[0], np.cumsum((carrier[1:] + carrier[:-1]) / 2 * np.diff(time))])
    write_wrdata(path, time, [VDD + side * np.sin(phase), VDD - side * np.sin(phase)])


def test_tune_figures_read_the_vtune_direction_from_the_data():
    rising = measure.tune_figures(*band_plan(2.2e9, 60e6, 100e6, falling=False))
    falling = measure.tune_figures(*band_plan(2.2e9, 60e6, 100e6, falling=True))
    for found in (rising, falling):
        assert found["f_low"] == pytest.approx(2.2e9)
        assert found["f_high"] == pytest.approx(2.2e9 + 7 * 60e6 + 100e6)
        assert found["overlap"] == pytest.approx(40e6)


def test_tune_overlap_is_negative_across_a_gap():
    low, high = band_plan(2.2e9, 60e6, 100e6, falling=False)
    low[5:] = [value + 150e6 for value in low[5:]]
    high[5:] = [value + 150e6 for value in high[5:]]
    assert measure.tune_figures(low, high)["overlap"] == pytest.approx(-110e6)


def test_tune_overlap_is_not_given_when_bands_do_not_rise():
    low, high = band_plan(2.2e9, 60e6, 100e6, falling=False)
    low[3], low[4], high[3], high[4] = low[4], low[3], high[4], high[3]
    assert "overlap" not in measure.tune_figures(low, high)


@pytest.mark.parametrize("worse", ["ln", "lp"])
def test_tune_bench_takes_the_worst_mode(tmp_path, capsys, worse):
    plans = {"ln": band_plan(2.20e9, 60e6, 100e6, falling=True), "lp": band_plan(2.20e9, 60e6, 100e6, falling=False)}
    low, high = band_plan(2.25e9, 50e6, 70e6, falling=worse == "lp")
    plans[worse] = (low, high)
    for mode, (low, high) in plans.items():
        tune_record(tmp_path / f"tune_{mode}_lo.txt", low)
        tune_record(tmp_path / f"tune_{mode}_hi.txt", high)
    code, found = figures(capsys, ["tune", "--folder", str(tmp_path)])
    better = "lp" if worse == "ln" else "ln"
    assert code == 0
    assert found["f_low_ghz"] == pytest.approx(2.25, abs=1e-3)
    assert found["f_high_ghz"] == pytest.approx((2.25e9 + 7 * 50e6 + 70e6) / 1e9, abs=1e-3)
    assert found["overlap_mhz"] == pytest.approx(20, abs=1.0)
    assert found[f"f_low_{better}_ghz"] == pytest.approx(2.20, abs=1e-3)
    assert found[f"overlap_{better}_mhz"] == pytest.approx(40, abs=1.0)


def test_tune_bench_fails_on_a_missing_file(tmp_path):
    low, high = band_plan(2.2e9, 60e6, 100e6, falling=False)
    tune_record(tmp_path / "tune_ln_lo.txt", low)
    assert measure.main(["tune", "--folder", str(tmp_path)]) != 0


def test_tune_bench_fails_on_a_short_record(tmp_path):
    time = np.arange(0, 100 * NS, STEP)
    for name in measure.TUNE_FILES.values():
        write_wrdata(tmp_path / name, time, [np.sin(2 * np.pi * CARRIER * time), -np.sin(2 * np.pi * CARRIER * time)])
    assert measure.main(["tune", "--folder", str(tmp_path)]) != 0


# pushing bench

@pytest.mark.parametrize("shift", [+1.5e6, -1.5e6])
def test_pushing_is_a_positive_magnitude(tmp_path, capsys, shift):
    time = np.arange(0, 60 * NS, STEP)
    for name, carrier in (("lo", CARRIER), ("hi", CARRIER + shift)):
        phase = 2 * np.pi * carrier * time
        write_wrdata(tmp_path / f"pushing_{name}.txt", time, [VDD + 0.4 * np.sin(phase), VDD - 0.4 * np.sin(phase)])
    code, found = figures(capsys, ["pushing", "--folder", str(tmp_path)])
    assert found["mhz_per_v"] == pytest.approx(15.0, rel=2e-2)


def test_pushing_fails_on_a_missing_file(tmp_path):
    assert measure.main(["pushing", "--folder", str(tmp_path)]) != 0
