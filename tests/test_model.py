import dataclasses
import importlib.util
import json
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

from lavco import model, noise

ROOT = Path(__file__).resolve().parent.parent
COILS = ROOT / "cells" / "lavco_coils.spice"
# written by benches/model.py at the typical corner, kept at every 8th tank frequency and every 4th device table point, 7 digits
CASES = Path(__file__).resolve().parent / "cases" / "model"
COIL_CAPACITANCE = 2.4e-12
TEMPS = (27.0, 105.0)
KT = 1.380649e-23 * (27.0 + 273.15)

# ideal tank
RESISTANCE, INDUCTANCE, CAPACITANCE = 300.0, 1e-9, 4.4e-12
OMEGA0 = 1 / math.sqrt(INDUCTANCE * CAPACITANCE)
Q0 = OMEGA0 * RESISTANCE * CAPACITANCE

# square-law pair
THRESHOLD, BETA, SATURATION = 0.4, 0.02, 0.3
VDD, GATE_BIAS, GATE_RATIO, SOURCE_RATIO = 1.2, 1.0, 0.8, 0.2


@pytest.fixture(scope="module")
def coils():
    return model.read_coils(COILS)


def coil_ac(folder, temp):
    deck, table = folder / f"coils_{temp:g}.sp", folder / f"coils_{temp:g}.txt"
    deck.write_text("\n".join([
        f"* lavco_coils alone at {temp:g} C", f'.include "{COILS}"', "xcoils 0 dp dn sp sn 0 lavco_coils",
        "cp dp 0 2.4p", "cn dn 0 2.4p", "rsp sp 0 1e12", "rsn sn 0 1e12", "idrive dn dp dc 0 ac 1",
        f".temp {temp:g}", ".ac lin 401 1.6g 3.6g", ".control", "set num_threads=1", "set wr_singlescale",
        "run", f"wrdata {table.name} v(dp) v(dn)", ".endc", ".end"]) + "\n")
    # the log must show the deck's own temperature, not the default
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or f"TEMP = {temp:f}" not in done.stdout or not table.is_file():
        pytest.fail(f"ngspice failed on {deck.name}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    columns = np.loadtxt(table)
    if columns.shape != (401, 5):
        pytest.fail(f"{table.name} holds {columns.shape} values, expected 401 rows of 5")
    drains = columns[:, 1:5:2] + 1j * columns[:, 2:5:2]
    return columns[:, 0], (drains[:, 0] - drains[:, 1]) / 2


@pytest.fixture(scope="module")
def coil_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("coils")
    return {temp: coil_ac(folder, temp) for temp in TEMPS}


# ideal tank

def test_isf_of_rlc_tank_is_leeson():
    """One white source on a single-ended RLC tank, N = 1 in eq. 42 of "67 GHz three-spiral transformer
    CMOS oscillator", Section 3.4, with the stationary weight 1 / (2 N^2), is Leeson's expression."""
    factor, amplitude = 2.0, 0.6
    offsets = np.array([1e5, 1e6, 1e7])
    density = factor * 4 * KT / RESISTANCE
    isf = model.isf_phase_noise(offsets, CAPACITANCE * amplitude, model.stationary_weight(1) * density, sources=1)
    leeson = model.leeson(offsets, OMEGA0 / (2 * math.pi), Q0, amplitude ** 2 / (2 * RESISTANCE), 27.0, factor)
    assert np.all(np.abs(model.dbc(isf) - model.dbc(leeson)) < 0.5)


def test_resonance_of_rlc_tank():
    frequencies = np.linspace(1.6e9, 3.6e9, 401)
    omega = 2 * math.pi * frequencies
    impedance = 1 / (1 / RESISTANCE + 1j * omega * CAPACITANCE + 1 / (1j * omega * INDUCTANCE))
    tank = model.resonance(frequencies, impedance)
    assert tank.frequency == pytest.approx(OMEGA0 / (2 * math.pi), rel=1e-3)
    assert tank.resistance == pytest.approx(RESISTANCE, rel=0.01)
    assert tank.q == pytest.approx(Q0, rel=0.02)


# coil tank against ngspice

@pytest.mark.parametrize("temp", TEMPS)
def test_coil_tank_matches_ac(coils, coil_runs, temp):
    frequencies, measured = coil_runs[temp]
    centre = model.resonance(frequencies, measured).frequency
    _, impedance = model.coil_tank(coils, temp, frequencies, COIL_CAPACITANCE)
    for ratio in (0.95, 1.0, 1.05):
        k = int(np.argmin(np.abs(frequencies - ratio * centre)))
        assert abs(impedance[k] - measured[k]) < 0.05 * abs(measured[k]), ratio


def test_coil_q_falls_with_temperature(coils, coil_runs):
    measured = [model.resonance(*coil_runs[temp]).q for temp in TEMPS]
    modelled = [model.coil_tank(coils, temp, coil_runs[temp][0], COIL_CAPACITANCE)[0].q for temp in TEMPS]
    loss = 1 + coils.tc1 * (TEMPS[1] - coils.tnom)
    assert measured[1] / measured[0] == pytest.approx(1 / loss, rel=0.02)
    assert modelled[1] / modelled[0] == pytest.approx(measured[1] / measured[0], rel=0.01)


def test_coil_q_check_catches_a_doubled_q(coils, coil_runs):
    frequencies, measured = coil_runs[27.0]
    ac = model.resonance(frequencies, measured)
    model.check_coil_q(coils, 27.0, frequencies, COIL_CAPACITANCE, ac.q, ac.frequency)
    doubled = dataclasses.replace(coils, resistance=coils.resistance / 2)
    with pytest.raises(model.ModelError, match="coil"):
        model.check_coil_q(doubled, 27.0, frequencies, COIL_CAPACITANCE, ac.q, ac.frequency)


# modes

def case(mode):
    return model.read_inputs(CASES / f"model_{mode}_inputs.json")


@pytest.mark.parametrize("mode, other", [("ln", "lp"), ("lp", "ln")])
def test_swapped_tail_current_fails(coils, mode, other):
    swapped = dict(case(mode), tail_current=case(other)["tail_current"])
    with pytest.raises(model.ModelError, match=mode):
        model.check_mode(mode, swapped["tail_current"])
    with pytest.raises(model.ModelError, match=mode):
        model.estimate(swapped, coils)


@pytest.mark.parametrize("mode", ["ln", "lp"])
def test_matching_tail_current_passes(coils, mode):
    inputs = case(mode)
    model.check_mode(mode, inputs["tail_current"])
    assert math.isfinite(model.dbc(model.estimate(inputs, coils).at(model.OFFSET)))


# inputs file

def drop_gate_ratio(raw):
    del raw["gate_ratio"]


def quote_tail_current(raw):
    raw["tail_current"] = str(raw["tail_current"])


def reverse_drain_axis(raw):
    raw["device_table"]["drain"].reverse()


@pytest.mark.parametrize("change, key", [(drop_gate_ratio, "gate_ratio"), (quote_tail_current, "tail_current"),
                                         (reverse_drain_axis, "device table")])
def test_garbled_inputs_fail(tmp_path, change, key):
    raw = json.loads((CASES / "model_ln_inputs.json").read_text())
    change(raw)
    path = tmp_path / "inputs.json"
    path.write_text(json.dumps(raw))
    with pytest.raises(model.ModelError) as error:
        model.read_inputs(path)
    assert str(path) in str(error.value) and key in str(error.value)


def test_unreadable_inputs_fail(tmp_path):
    cut = tmp_path / "cut.json"
    cut.write_text((CASES / "model_ln_inputs.json").read_text()[:5000])
    for path in (cut, tmp_path / "absent.json"):
        with pytest.raises(model.ModelError, match=re.escape(str(path))):
            model.read_inputs(path)


# amplitude

def square_law(gate, drain):
    overdrive = np.clip(gate - THRESHOLD, 0, None)
    return BETA / 2 * overdrive ** 2 * np.clip(drain / SATURATION, 0, 1)


def square_law_device():
    gate, drain = np.linspace(0, 2.4, 241), np.linspace(0, 2.5, 101)
    return model.Device(gate, drain, square_law(gate[:, None], drain[None, :]))


def side_current(phase, amplitude, bias, sign):
    swing = sign * amplitude * math.cos(phase)
    gate = bias + (GATE_RATIO + SOURCE_RATIO) * swing
    drain = VDD - (GATE_BIAS - bias) - (1 - SOURCE_RATIO) * swing
    return float(square_law(gate, drain))


def amplitude_at(tail_current, resistance=500.0):
    tank = model.Tank(2.4e9, resistance, 4e-12, 15.0, SOURCE_RATIO)
    amplitude, bias, _ = model.current_limited_amplitude(tank, square_law_device(), tail_current, GATE_RATIO,
                                                         VDD, GATE_BIAS)
    return amplitude, bias


def test_amplitude_is_fundamental_times_resistance():
    """The drain amplitude meets V = I1 R with I1 the fundamental of one device's current, as eq. 19 of
    "67 GHz three-spiral transformer CMOS oscillator", Section 3.2, with the device leaving saturation."""
    tail_current, resistance = 3e-3, 500.0
    amplitude, bias = amplitude_at(tail_current, resistance)
    trough = VDD - (GATE_BIAS - bias) - (1 - SOURCE_RATIO) * amplitude
    assert trough < SATURATION

    cycle = dict(a=0, b=2 * math.pi, limit=400)
    fundamental = quad(lambda phase: side_current(phase, amplitude, bias, 1) * math.cos(phase), **cycle)[0] / math.pi
    mean = sum(quad(lambda phase: side_current(phase, amplitude, bias, sign), **cycle)[0]
               for sign in (1, -1)) / (2 * math.pi)
    assert fundamental * resistance == pytest.approx(amplitude, rel=0.005)
    assert mean == pytest.approx(tail_current, rel=0.005)


def test_amplitude_rises_with_tail_current():
    assert amplitude_at(2e-3)[0] < amplitude_at(3e-3)[0]


# coil file

COUPLINGS = ("kdd", "ksp", "ksn", "kpn", "knp", "kss")


@pytest.mark.parametrize("coupling", COUPLINGS)
def test_coil_file_without_a_coupling_fails(tmp_path, coupling):
    lines = COILS.read_text().splitlines()
    kept = [line for line in lines if not line.lower().startswith(f"{coupling} ")]
    assert len(kept) == len(lines) - 1
    path = tmp_path / "coils.spice"
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(model.ModelError, match=re.escape(str(path))):
        model.read_coils(path)


def test_coil_file_not_positive_definite_fails(tmp_path):
    text = COILS.read_text()
    for line in ("kpn ld1 ls2 0.547", "knp ld2 ls1 0.547", "kss ls1 ls2 -0.388"):
        assert line in text
        text = text.replace(line, line.rsplit(" ", 1)[0] + " 0")
    path = tmp_path / "coils.spice"
    path.write_text(text)
    with pytest.raises(model.ModelError, match="positive definite"):
        model.read_coils(path)


# local gains from the model transients

specification = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)

CARRIER, CORE = 2.45e9, 3.0e-3
PUSHING, TUNING_GAIN = -27e6 / 1e-3, 215e6
DRAWN = 90e-6


def transient(frequency, current, stop=None, step=5e-12):
    """A settled carrier of 0.6 V per side, with the drain spirals' sum rippling at twice the carrier."""
    stop = bench.STOP if stop is None else stop
    time = np.arange(0, stop + step / 2, step)
    phase = 2 * math.pi * frequency * time
    swing = 0.6 * np.sin(phase)
    spiral = 20e-3 * np.sin(phase + 0.3)
    ripple = 10e-3 * np.cos(2 * phase + 0.7)
    return {"time": time, "v(xdut.dp)": 1.2 + swing, "v(xdut.dn)": 1.2 - swing,
            "i(l.xdut.xcoils.ld1)": current / 2 + spiral + ripple, "i(l.xdut.xcoils.ld2)": current / 2 - spiral + ripple}


def transients(base_current, drawn):
    stepped = base_current + drawn
    return {"transient_ln": transient(CARRIER, base_current),
            "transient_ln_tuned": transient(CARRIER + TUNING_GAIN * bench.VTUNE_STEP, base_current),
            "transient_ln_current": transient(CARRIER + PUSHING * drawn, stepped)}


def test_core_current_is_read_over_whole_periods():
    figures = bench.transient_figures(transient(CARRIER, CORE), "transient_ln")
    assert figures["current"] == pytest.approx(CORE, abs=0.2e-6)
    assert figures["frequency"] == pytest.approx(CARRIER, rel=1e-6)
    assert figures["amplitude"] == pytest.approx(0.6, rel=0.01)


@pytest.mark.parametrize("drawn", [DRAWN, -DRAWN])
def test_local_gains_of_a_known_slope(drawn):
    """The same slope whether the stepped run carries more current than the base run or less."""
    base, tuning_gain, pushing, step = bench.local_gains(transients(CORE, drawn), "ln", drawn)
    assert pushing == pytest.approx(PUSHING, rel=0.01)
    assert tuning_gain == pytest.approx(TUNING_GAIN, rel=0.01)
    assert step == pytest.approx(drawn, rel=0.01)
    assert base["current"] == pytest.approx(CORE, abs=0.2e-6)


def test_pushing_is_the_same_in_both_orders():
    low, high = {"frequency": 2.45e9, "current": 3.0e-3}, {"frequency": 2.4476e9, "current": 3.1e-3}
    assert model.current_pushing(low, high, 100e-6) == pytest.approx(-24e6 / 1e-3)
    assert model.current_pushing(high, low, 100e-6) == pytest.approx(-24e6 / 1e-3)


@pytest.mark.parametrize("missing, what", [("transient_ln_current", "the core current stepped"),
                                           ("transient_ln_tuned", "vtune stepped")])
def test_a_missing_stepped_transient_fails(missing, what):
    results = transients(CORE, DRAWN)
    del results[missing]
    with pytest.raises(bench.ModelBenchError, match=f"ln run with {what} \\({missing}\\) is missing"):
        bench.local_gains(results, "ln", DRAWN)


def test_a_core_current_that_does_not_move_fails():
    results = transients(CORE, DRAWN)
    results["transient_ln_current"] = transient(CARRIER + PUSHING * DRAWN, CORE + 5e-6)
    with pytest.raises(bench.ModelBenchError, match=r"moved (4\.9\d|5|5\.0\d) uA for 90 uA drawn"):
        bench.local_gains(results, "ln", DRAWN)


def test_a_stepped_transient_cut_short_fails():
    results = transients(CORE, DRAWN)
    results["transient_ln_current"] = transient(CARRIER + PUSHING * DRAWN, CORE + DRAWN, stop=bench.STOP - 30e-9)
    with pytest.raises(bench.ModelBenchError, match=f"transient_ln_current ends at {(bench.STOP - 30e-9) / 1e-9:.0f} ns"):
        bench.local_gains(results, "ln", DRAWN)


def test_noise_report_gives_each_slow_gain():
    density = np.ones(3)
    inputs = {"slow_noise": {"bench (control)": (283.1e6, density), "varactor (control)": (283.1e6, density),
                             "core devices (core current)": (-14.42e9, density), "pair (core current)": (-14.42e9, density)}}
    assert noise.gains(inputs) == "tuning gain 283.1 MHz/V, current pushing -14.42 MHz/mA"


@pytest.mark.parametrize("failing", ["ln", "lp"])
def test_a_failing_mode_leaves_the_other_modes_figures(failing, capsys):
    def mode_lines(mode):
        if mode == failing:
            raise bench.ModelBenchError(f"transient_{mode} has no settled carrier")
        return [f"amp_err_{mode}_pct = 3"], mode

    lines, results = bench.each_mode(mode_lines)
    other = "lp" if failing == "ln" else "ln"
    assert lines == [f"amp_err_{other}_pct = 3"]
    assert results == {other: other}
    assert f"model: {failing}: transient_{failing} has no settled carrier" in capsys.readouterr().err


def test_every_mode_failing_fails():
    def mode_lines(mode):
        raise bench.ModelBenchError("no carrier")

    with pytest.raises(bench.ModelBenchError, match="no mode gave figures"):
        bench.each_mode(mode_lines)


# running bias and the gate-bias slope

GATES = ("xdut.xcore.gp", "xdut.xcore.gn")
GATE_GAIN = -80e6


def running(frequency, centre_tap, gate, stop=None, step=5e-12):
    """A settled carrier with the centre tap rippling at twice the carrier and the gates swinging in anti-phase."""
    vectors = transient(frequency, CORE, stop, step)
    phase = 2 * math.pi * frequency * vectors["time"]
    vectors["v(xdut.ct)"] = centre_tap + 0.08 * np.cos(2 * phase + 0.4)
    vectors[f"v({GATES[0]})"] = gate - 0.45 * np.sin(phase) + 0.01 * np.cos(2 * phase)
    vectors[f"v({GATES[1]})"] = gate + 0.45 * np.sin(phase) + 0.01 * np.cos(2 * phase)
    return vectors


def test_running_bias_reads_each_mean_over_whole_periods():
    figures = bench.running_bias(running(CARRIER, 0.62, 1.05), "transient_ln", GATES)
    assert figures["centre_tap"] == pytest.approx(0.62, abs=0.2e-3)
    assert figures["gate"] == pytest.approx(1.05, abs=0.2e-3)
    assert figures["frequency"] == pytest.approx(CARRIER, rel=1e-6)


@pytest.mark.parametrize("change", [-0.02, 0.02])
def test_gate_gain_of_a_known_slope(change):
    """The same slope whether the gate run sits below the base run or above it."""
    results = {"transient_ln": running(CARRIER, 0.62, 1.05),
               "transient_ln_gate": running(CARRIER + GATE_GAIN * change, 0.62 + change, 1.05 + change)}
    gain, step, base = bench.gate_gain(results, "ln", GATES)
    assert gain == pytest.approx(GATE_GAIN, rel=0.01)
    assert step == pytest.approx(change, rel=0.01)
    assert base["gate"] == pytest.approx(1.05, abs=0.2e-3)


def test_a_missing_gate_transient_fails():
    with pytest.raises(bench.ModelBenchError, match=r"ln run with the gate bias stepped \(transient_ln_gate\) is missing"):
        bench.gate_gain({"transient_ln": running(CARRIER, 0.62, 1.05)}, "ln", GATES)


def test_a_gate_step_too_small_to_read_fails():
    results = {"transient_ln": running(CARRIER, 0.62, 1.05), "transient_ln_gate": running(CARRIER - 8e4, 0.62, 1.049)}
    with pytest.raises(bench.ModelBenchError, match="gates' mean moved -1 mV"):
        bench.gate_gain(results, "ln", GATES)


def gate_sweep(first, last, points=4):
    mean = np.linspace(first, last, points)
    return {"op_ln": {"dc transfer characteristic": {f"v({GATES[0]})": mean + 0.001, f"v({GATES[1]})": mean - 0.001}}}


def test_gate_resistance_from_the_operating_points_sweep():
    drop = 100e3 * bench.GATE_PROBE_CURRENT
    assert bench.gate_resistance(gate_sweep(1.05, 1.05 - drop), "ln", GATES) == pytest.approx(100e3, rel=1e-6)


@pytest.mark.parametrize("sweep, message", [(gate_sweep(1.05, 1.06), "does not fall"),
                                            (gate_sweep(1.05, 1.04, points=3), "swept 3 points")])
def test_a_gate_sweep_that_gives_no_resistance_fails(sweep, message):
    with pytest.raises(bench.ModelBenchError, match=message):
        bench.gate_resistance(sweep, "ln", GATES)
