import math

import numpy as np
import pytest

from lavco import measure

NS = 1e-9
STEP = 10e-12
VDD = 1.2
CARRIER = 2.437e9
FIRST_STEP = 140 * NS
SLOT = 40 * NS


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
                   iref_pin=0.5, core=4e-3, drain_sign=1.0, source_low=(0.30, 0.30), tail_step=None):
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
    if tail_step is None:
        current = np.full_like(time, supply)
    else:
        current = np.where(time < tail_step, 0.1e-3, -supply) * np.sign(supply)
    pin = iref_pin + 0.01 * np.sin(phase)

    # the tank current cancels between the spirals, the pair's second harmonic does not
    tank = 0.03 * np.sin(phase)
    harmonic = 0.5e-3 * np.cos(2 * phase)
    tail = core if tail_step is None else np.where(time < tail_step, 0.05e-3, core)
    drain1 = drain_sign * (tail / 2 + tank + harmonic)
    drain2 = drain_sign * (tail / 2 - tank + harmonic)

    # each source swings in phase with its own drain, at 0.28 of it, from its own low point
    sp = 0.2 + 0.28 * amplitude * np.sin(phase)
    sn = 0.2 - 0.28 * amplitude * np.sin(phase)
    sp += VDD - 0.2 - 0.72 * side - source_low[0]
    sn += VDD - 0.2 - 0.72 * side - source_low[1]
    write_wrdata(folder / "startup.txt", time, [dp, dn, outp, outn, 0.9 + divided, 0.9 - divided, current, pin,
                                                drain1, drain2, sp, sn])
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


def test_trailing_mean_of_a_step():
    time = np.arange(0, 10 * NS, STEP)
    step = np.where(time < 4 * NS, 0.0, 2.0)
    smooth_time, smooth = measure.trailing_mean(time, step, 1 * NS)
    assert smooth_time[0] == pytest.approx(1 * NS)
    assert np.interp(4.25 * NS, smooth_time, smooth) == pytest.approx(0.5, abs=0.02)
    assert np.interp(6 * NS, smooth_time, smooth) == pytest.approx(2.0)


def test_first_reach():
    time = np.arange(0, 10, 0.5)
    ramp = time / 10
    assert measure.first_reach(time, ramp, 0.42, 1.0) == pytest.approx(3.2)
    assert measure.first_reach(time, ramp, 0.05, 1.0) == 0.0
    assert measure.first_reach(time, ramp, 1.5, 1.0) is None


@pytest.mark.parametrize("values", [[2.30, 2.34], [2.34, 2.30]])
def test_worst_low_edge_is_the_highest(values):
    assert measure.worst_low(values) == 2.34


@pytest.mark.parametrize("values", [[2.55, 2.53], [2.53, 2.55]])
def test_worst_high_edge_is_the_lowest(values):
    assert measure.worst_high(values) == 2.53


@pytest.mark.parametrize("values", [[12e6, -3e6], [-3e6, 12e6]])
def test_worst_overlap_is_the_smallest(values):
    assert measure.worst_overlap(values) == -3e6


@pytest.mark.parametrize("values", [[80e6, 62e6], [62e6, 80e6]])
def test_smallest_gain(values):
    assert measure.smallest_gain(values) == 62e6


def test_a_backward_band_is_the_smallest_gain():
    assert measure.smallest_gain([70e6, -5e6, 90e6]) == -5e6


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
    assert found["core_ma"] == pytest.approx(4.0, rel=2e-3)
    assert found["vds_min_v"] == pytest.approx(0.30, abs=2e-3)
    assert found["source_min_v"] == pytest.approx(VDD - 0.45 - 0.30, abs=2e-3)


@pytest.mark.parametrize("source_low", [(0.30, 0.25), (0.25, 0.30)])
def test_startup_vds_takes_the_lower_side(tmp_path, capsys, source_low):
    startup_record(tmp_path, source_low=source_low)
    code, found = figures(capsys, ["startup", "--folder", str(tmp_path), "--vdd", str(VDD)])
    assert found["vds_min_v"] == pytest.approx(0.25, abs=2e-3)
    assert found["source_min_v"] == pytest.approx(VDD - 0.45 - 0.30, abs=2e-3)


def test_startup_source_below_ground_keeps_its_sign(tmp_path, capsys):
    startup_record(tmp_path, source_low=(0.90, 0.90))
    code, found = figures(capsys, ["startup", "--folder", str(tmp_path), "--vdd", str(VDD)])
    assert found["source_min_v"] == pytest.approx(VDD - 0.45 - 0.90, abs=2e-3)


@pytest.mark.parametrize("step_ns", [7.0, 11.0])
def test_startup_tail_delay_runs_from_enable_to_the_averaged_current(tmp_path, capsys, step_ns):
    # a current step reaches 90% of itself in a trailing 1 ns mean 0.9 ns after the step
    startup_record(tmp_path, tail_step=step_ns * NS)
    code, found = figures(capsys, ["startup", "--folder", str(tmp_path), "--vdd", str(VDD)])
    assert found["tail_delay_ns"] == pytest.approx(step_ns - 5 + 0.9, abs=0.02)


def test_startup_fails_on_drain_currents_of_the_wrong_sign(tmp_path, capsys):
    startup_record(tmp_path, drain_sign=-1.0)
    assert measure.main(["startup", "--folder", str(tmp_path), "--vdd", str(VDD)]) != 0
    assert capsys.readouterr().out == ""


def test_startup_fails_on_a_core_current_over_the_supply(tmp_path, capsys):
    startup_record(tmp_path, core=10e-3)
    assert measure.main(["startup", "--folder", str(tmp_path), "--vdd", str(VDD)]) != 0
    assert capsys.readouterr().out == ""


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
    write_wrdata(tmp_path / "startup.txt", time, [np.sin(time)] * 11)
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


def tune_record(path, frequencies, sides=0.4, tau=6 * NS, currents=-3e-3, source_lows=0.3, buffer_gain=0.7,
                first_step=FIRST_STEP, slot=SLOT):
    """One tune run: band k from first_step + k * slot, band 0 also from time zero, the carrier growing from enable."""
    time = np.arange(0, first_step + 8 * slot + 1 * NS, STEP)
    band = np.clip(((time - first_step) // slot).astype(int), 0, 7)
    carrier = np.asarray(frequencies)[band]
    phase = 2 * np.pi * np.concatenate([[0], np.cumsum((carrier[1:] + carrier[:-1]) / 2 * np.diff(time))])
    per_band = [np.broadcast_to(np.asarray(value, dtype=float), (8,))[band] for value in (sides, currents, source_lows)]
    side, current, low = per_band
    amplitude = side * logistic(time, 1.0, 1e-4, tau, 5 * NS)
    swing = amplitude * np.sin(phase)
    source = VDD - 0.72 * side - low
    output = 2 * buffer_gain * amplitude * np.sin(phase - 0.3)
    write_wrdata(path, time, [VDD + swing, VDD - swing, source + 0.28 * swing, source - 0.28 * swing,
                              0.8 + output / 2, 0.8 - output / 2, current])


def tune_folder(folder, plans, settings=None):
    """plans: {mode: (low, high)}; settings: {(mode, end): keyword arguments of tune_record}."""
    for mode, (low, high) in plans.items():
        for end, frequencies in (("lo", low), ("hi", high)):
            tune_record(folder / f"tune_{mode}_{end}.txt", frequencies, **(settings or {}).get((mode, end), {}))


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
    tune_folder(tmp_path, plans)
    code, found = figures(capsys, ["tune", "--folder", str(tmp_path), "--vdd", str(VDD)])
    better = "lp" if worse == "ln" else "ln"
    assert code == 0
    assert found["f_low_ghz"] == pytest.approx(2.25, abs=1e-3)
    assert found["f_high_ghz"] == pytest.approx((2.25e9 + 7 * 50e6 + 70e6) / 1e9, abs=1e-3)
    assert found["overlap_mhz"] == pytest.approx(20, abs=1.0)
    assert found[f"f_low_{better}_ghz"] == pytest.approx(2.20, abs=1e-3)
    assert found[f"overlap_{better}_mhz"] == pytest.approx(40, abs=1.0)


def gain_plan(spans):
    low = [2.2e9 + k * 60e6 for k in range(8)]
    return low, [value + span for value, span in zip(low, spans)]


@pytest.mark.parametrize("smallest", [("lo", 2), ("hi", 5)])
def test_tune_bench_prints_the_worst_tuning_states(tmp_path, capsys, smallest):
    ln_spans = [70e6, 65e6, 60e6, 55e6, 52e6, 50e6, 49e6, 56e6]
    plans = {"ln": gain_plan(ln_spans), "lp": gain_plan([60e6] * 8)}
    ln_sides = {"lo": [0.50] + [0.60] * 7, "hi": [0.60] * 7 + [0.90]}
    ln_sides[smallest[0]][smallest[1]] = 0.45
    settings = {
        ("ln", "lo"): dict(sides=ln_sides["lo"], tau=5 * NS, currents=[-5e-3] * 8, source_lows=[0.3] * 4 + [0.12] + [0.3] * 3),
        ("ln", "hi"): dict(sides=ln_sides["hi"], currents=[-5.0e-3] * 6 + [-5.5e-3, -6e-3], source_lows=0.2),
        ("lp", "lo"): dict(sides=[0.25] + [0.30] * 7, tau=9 * NS, currents=-2.5e-3, source_lows=0.5),
        ("lp", "hi"): dict(sides=[0.30] * 7 + [0.40], currents=[-2.5e-3] * 7 + [-2.9e-3],
                           source_lows=[0.5, 0.45] + [0.5] * 6),
    }
    tune_folder(tmp_path, plans, settings)
    code, found = figures(capsys, ["tune", "--folder", str(tmp_path), "--vdd", str(VDD)])
    assert code == 0
    assert found["t90_ln_ns"] == pytest.approx(logistic_t90(1.0, 1e-4, 5 * NS) / NS, abs=0.5)
    assert found["t90_lp_ns"] == pytest.approx(logistic_t90(1.0, 1e-4, 9 * NS) / NS, abs=0.5)
    assert found["vpp_ln_mv"] == pytest.approx(4 * 0.7 * 500, rel=5e-3)
    assert found["vpp_lp_mv"] == pytest.approx(4 * 0.7 * 250, rel=5e-3)
    assert found["power_ln_mw"] == pytest.approx(VDD * (6e-3 + 50e-6) * 1e3, rel=1e-3)
    assert found["power_lp_mw"] == pytest.approx(VDD * (2.9e-3 + 50e-6) * 1e3, rel=1e-3)
    assert found["carrier_min_ln_mv"] == pytest.approx(450, rel=5e-3)
    assert found["carrier_min_lp_mv"] == pytest.approx(250, rel=5e-3)
    assert found["vds_min_ln_v"] == pytest.approx(0.12, abs=2e-3)
    assert found["vds_min_lp_v"] == pytest.approx(0.45, abs=2e-3)
    assert found["carrier_max_ln_mv"] == pytest.approx(900, rel=5e-3)
    assert found["carrier_max_lp_mv"] == pytest.approx(400, rel=5e-3)
    assert found["source_min_ln_v"] == pytest.approx(VDD - 0.90 - 0.2, abs=2e-3)
    assert found["source_min_lp_v"] == pytest.approx(VDD - 0.40 - 0.5, abs=2e-3)
    assert found["kvco_ln_mhz_per_v"] == pytest.approx(49 / 0.7, rel=1e-3)
    assert found["kvco_ln_band0_mhz_per_v"] == pytest.approx(100, rel=1e-3)
    assert "kvco_lp_mhz_per_v" not in found


def test_tune_gain_keeps_its_sign(tmp_path, capsys):
    low, high = gain_plan([70e6, 65e6, 60e6, 55e6, 52e6, 50e6, 49e6, 56e6])
    tune_folder(tmp_path, {"ln": (high, low), "lp": gain_plan([60e6] * 8)})
    code, found = figures(capsys, ["tune", "--folder", str(tmp_path), "--vdd", str(VDD)])
    assert found["kvco_ln_mhz_per_v"] == pytest.approx(-100, rel=1e-3)


def test_tune_dead_state_gives_no_carrier_minimum_and_is_named(tmp_path, capsys):
    plans = {"ln": gain_plan([60e6] * 8), "lp": gain_plan([60e6] * 8)}
    tune_folder(tmp_path, plans, {("lp", "hi"): dict(sides=[0.4] * 3 + [0.1] + [0.4] * 4)})
    code = measure.main(["tune", "--folder", str(tmp_path), "--vdd", str(VDD)])
    captured = capsys.readouterr()
    found = dict(line.split(" = ") for line in captured.out.splitlines())
    assert code == 0
    assert "carrier_min_lp_mv" not in found and "f_low_ghz" not in found
    assert float(found["carrier_min_ln_mv"]) == pytest.approx(400, rel=5e-3)
    assert "lp band 3 at vtune hi has no carrier" in captured.err


def test_tune_band_zero_that_does_not_settle_gives_no_start_up(tmp_path, capsys):
    plans = {"ln": gain_plan([60e6] * 8), "lp": gain_plan([60e6] * 8)}
    tune_folder(tmp_path, plans, {("lp", "lo"): dict(tau=25 * NS)})
    code, found = figures(capsys, ["tune", "--folder", str(tmp_path), "--vdd", str(VDD)])
    assert code == 0
    assert "t90_ln_ns" in found and "vpp_ln_mv" in found
    assert "t90_lp_ns" not in found and "vpp_lp_mv" not in found


def test_tune_bench_needs_the_supply_voltage(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    tune_folder(tmp_path, {"ln": gain_plan([60e6] * 8), "lp": gain_plan([60e6] * 8)})
    assert measure.main(["tune", "--folder", str(tmp_path)]) != 0


def test_tune_bench_fails_on_a_supply_current_of_the_wrong_sign(tmp_path, capsys):
    tune_folder(tmp_path, {"ln": gain_plan([60e6] * 8), "lp": gain_plan([60e6] * 8)}, {("lp", "hi"): dict(currents=3e-3)})
    assert measure.main(["tune", "--folder", str(tmp_path), "--vdd", str(VDD)]) != 0
    assert capsys.readouterr().out == ""


def test_tune_bench_fails_on_a_missing_file(tmp_path):
    low, high = band_plan(2.2e9, 60e6, 100e6, falling=False)
    tune_record(tmp_path / "tune_ln_lo.txt", low)
    assert measure.main(["tune", "--folder", str(tmp_path), "--vdd", str(VDD)]) != 0


def test_tune_bench_fails_on_a_short_record(tmp_path):
    time = np.arange(0, 100 * NS, STEP)
    wave = np.sin(2 * np.pi * CARRIER * time)
    for name in measure.TUNE_FILES.values():
        write_wrdata(tmp_path / name, time, [wave, -wave, wave, -wave, wave, -wave, -3e-3 + 0 * wave])
    assert measure.main(["tune", "--folder", str(tmp_path), "--vdd", str(VDD)]) != 0


def test_tune_bench_fails_on_a_garbled_file(tmp_path):
    tune_folder(tmp_path, {"ln": gain_plan([60e6] * 8), "lp": gain_plan([60e6] * 8)})
    path = tmp_path / "tune_lp_hi.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    assert measure.main(["tune", "--folder", str(tmp_path), "--vdd", str(VDD)]) != 0


# pushing bench

def pushing_folder(folder, carriers):
    time = np.arange(0, 60 * NS, STEP)
    for run, carrier in carriers.items():
        phase = 2 * np.pi * carrier * time
        write_wrdata(folder / measure.PUSHING_FILES[run], time, [VDD + 0.4 * np.sin(phase), VDD - 0.4 * np.sin(phase)])


@pytest.mark.parametrize("shift", [+1.5e6, -1.5e6])
def test_pushing_is_a_positive_magnitude(tmp_path, capsys, shift):
    pushing_folder(tmp_path, {"lo": CARRIER, "hi": CARRIER + shift, "vtune_lo": CARRIER - 30e6, "vtune_hi": CARRIER + 40e6})
    code, found = figures(capsys, ["pushing", "--folder", str(tmp_path)])
    assert found["mhz_per_v"] == pytest.approx(15.0, rel=2e-2)
    assert found["kvco_mhz_per_v"] == pytest.approx(100.0, rel=2e-3)
    assert found["pushing_ratio"] == pytest.approx(0.15, rel=2e-2)


def test_pushing_ratio_needs_a_carrier_that_rises_with_vtune(tmp_path, capsys):
    pushing_folder(tmp_path, {"lo": CARRIER, "hi": CARRIER + 1.5e6, "vtune_lo": CARRIER + 40e6, "vtune_hi": CARRIER - 30e6})
    code, found = figures(capsys, ["pushing", "--folder", str(tmp_path)])
    assert code == 0
    assert found["kvco_mhz_per_v"] == pytest.approx(-100.0, rel=2e-3)
    assert "pushing_ratio" not in found


def test_pushing_fails_without_the_tuning_runs(tmp_path):
    pushing_folder(tmp_path, {"lo": CARRIER, "hi": CARRIER + 1.5e6})
    assert measure.main(["pushing", "--folder", str(tmp_path)]) != 0


def test_pushing_fails_on_a_missing_file(tmp_path):
    assert measure.main(["pushing", "--folder", str(tmp_path)]) != 0


# mode change bench

TO_LN = 180 * NS
TO_LP = 280 * NS


def mode_change_record(folder, sides=(0.22, 0.55, 0.22), currents=(-2.8e-3, -5.7e-3, -2.9e-3), dips=(), length=380 * NS):
    """lp from enable, ln from TO_LN, lp from TO_LP, each stage approaching its amplitude with 2 ns; dips are (start, stop, side)."""
    time = np.arange(0, length, STEP)
    amplitude = sides[0] * logistic(time, 1.0, 1e-4, 6 * NS, 5 * NS)
    switched = sides[0] + (sides[1] - sides[0]) * (1 - np.exp(-np.clip(time - TO_LN, 0, None) / (2 * NS)))
    amplitude = np.where(time >= TO_LN, switched, amplitude)
    at_change = np.interp(TO_LP, time, amplitude)
    returned = sides[2] + (at_change - sides[2]) * np.exp(-np.clip(time - TO_LP, 0, None) / (2 * NS))
    amplitude = np.where(time >= TO_LP, returned, amplitude)
    for start, stop, side in dips:
        amplitude = np.where((time >= start) & (time < stop), side, amplitude)
    phase = 2 * np.pi * CARRIER * time
    swing = amplitude * np.sin(phase)
    output = 2 * 0.7 * amplitude * np.sin(phase - 0.3)
    current = np.select([time < TO_LN, time < TO_LP], currents[:2], currents[2])
    write_wrdata(folder / "mode_change.txt", time, [VDD + swing, VDD - swing, 0.8 + output / 2, 0.8 - output / 2, current])


def test_mode_change_figures(tmp_path, capsys):
    # a dip before the first settled window is start-up, not a mode change
    mode_change_record(tmp_path, dips=[(90 * NS, 94 * NS, 0.11)])
    code, found = figures(capsys, ["mode_change", "--folder", str(tmp_path)])
    assert code == 0
    assert found["lp_mv"] == pytest.approx(220, rel=5e-3)
    assert found["ln_mv"] == pytest.approx(550, rel=5e-3)
    assert found["lp_return_mv"] == pytest.approx(220, rel=5e-3)
    assert found["supply_lp_ma"] == pytest.approx(2.8, rel=1e-3)
    assert found["supply_ln_ma"] == pytest.approx(5.7, rel=1e-3)
    assert found["supply_lp_return_ma"] == pytest.approx(2.9, rel=1e-3)
    assert found["floor_ratio"] == pytest.approx(1.0, abs=5e-3)
    assert found["vpp_min_mv"] == pytest.approx(4 * 0.7 * 220, rel=5e-3)


@pytest.mark.parametrize("levels", [(0.11, 0.15), (0.15, 0.11)])
def test_mode_change_finds_the_deeper_dip(tmp_path, capsys, levels):
    dips = [(TO_LN, TO_LN + 4 * NS, levels[0]), (TO_LP + 1 * NS, TO_LP + 5 * NS, levels[1])]
    mode_change_record(tmp_path, dips=dips)
    code, found = figures(capsys, ["mode_change", "--folder", str(tmp_path)])
    assert found["floor_ratio"] == pytest.approx(0.11 / 0.22, rel=1e-2)
    assert found["vpp_min_mv"] == pytest.approx(4 * 0.7 * 110, rel=1e-2)


def test_mode_change_without_a_returning_carrier_gives_no_floor(tmp_path, capsys):
    mode_change_record(tmp_path, sides=(0.22, 0.55, 0.05))
    code, found = figures(capsys, ["mode_change", "--folder", str(tmp_path)])
    assert code == 0
    assert "lp_mv" in found and "ln_mv" in found
    assert not {"lp_return_mv", "floor_ratio", "vpp_min_mv"} & set(found)


def test_mode_change_fails_on_a_missing_file(tmp_path):
    assert measure.main(["mode_change", "--folder", str(tmp_path)]) != 0


def test_mode_change_fails_on_a_garbled_file(tmp_path, capsys):
    mode_change_record(tmp_path)
    path = tmp_path / "mode_change.txt"
    lines = path.read_text().splitlines()
    lines[300] = " ".join(lines[300].split()[1:])
    path.write_text("\n".join(lines) + "\n")
    assert measure.main(["mode_change", "--folder", str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


def test_mode_change_fails_on_changes_out_of_order(tmp_path):
    mode_change_record(tmp_path)
    assert measure.main(["mode_change", "--folder", str(tmp_path), "--to-ln-ns", "280", "--to-lp-ns", "180"]) != 0
