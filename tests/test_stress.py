import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
specification = importlib.util.spec_from_file_location("stress", ROOT / "benches" / "stress.py")
stress = importlib.util.module_from_spec(specification)
specification.loader.exec_module(stress)

NETLIST = """* tiny hierarchy
.global vbulk
.subckt leaf a b c
xn a b c 0 sg13_lv_nmos w=1u
+ l=0.13u ng=1
xp a b c vbulk sg13_lv_pmos w=2u l=0.13u $ trailing comment
xr a inner 0 rppd w=1u l=2u
.ends leaf

.subckt middle x y params: size=1
xleaf x y mid leaf
xhv mid x y 0 sg13_hv_nmos w=10u l=0.45u
.ends

.subckt leaf a b c
xwrong a b c 0 sg13_hv_pmos w=1u l=1u
.ends
"""


def devices_of(text, instances):
    subcircuits, globals_ = stress.parse_netlist(text)
    return {device.path: device for device in stress.walk(subcircuits, instances, globals_)}


# netlist walker

def test_walker_lists_every_kit_mos_with_flat_names():
    found = devices_of(NETLIST, [("xtop", ["p", "q"], "middle")])
    assert set(found) == {"xtop.xleaf.xn", "xtop.xleaf.xp", "xtop.xhv"}
    assert found["xtop.xleaf.xn"].nodes == {"d": "p", "g": "q", "s": "xtop.mid", "b": "0"}
    assert found["xtop.xleaf.xp"].nodes["b"] == "vbulk"
    assert found["xtop.xhv"].nodes == {"d": "xtop.mid", "g": "p", "s": "q", "b": "0"}
    assert found["xtop.xhv"].kind == "hv" and found["xtop.xleaf.xp"].polarity == "p"


def test_walker_keeps_the_first_definition():
    found = devices_of(NETLIST, [("x1", ["a", "b"], "middle")])
    assert "x1.xleaf.xwrong" not in found
    assert found["x1.xleaf.xn"].model == "sg13_lv_nmos"


def test_walker_reaches_two_instances_of_one_cell():
    found = devices_of(NETLIST, [("x1", ["a", "b"], "middle"), ("x2", ["b", "c"], "middle")])
    assert found["x1.xleaf.xn"].nodes["s"] == "x1.mid"
    assert found["x2.xleaf.xn"].nodes["s"] == "x2.mid"
    assert found["x2.xleaf.xn"].nodes["d"] == "b"


def test_walker_refuses_a_wrong_port_count():
    subcircuits, globals_ = stress.parse_netlist(NETLIST)
    with pytest.raises(stress.StressError):
        stress.walk(subcircuits, [("xtop", ["p"], "middle")], globals_)


@pytest.mark.parametrize("text", [".subckt a x\nxn x x 0 0 sg13_lv_nmos\n", ".ends\n",
                                  ".subckt a x\n.subckt b y\n.ends\n.ends\n", "+ w=1u\n.subckt a x\n.ends\n"])
def test_garbled_netlist_fails(text):
    with pytest.raises(stress.StressError):
        stress.parse_netlist(text)


def test_bench_instances_follow_each_cell_port_order():
    text = (".subckt lavco outn outp vss vdd en mode band0 band1 band2 vtune iref\n.ends\n"
            ".subckt lavco_div2 iref inn inp vdd vss outn outp\n.ends\n")
    subcircuits, _ = stress.parse_netlist(text)
    found = {name: nodes for name, nodes, _ in stress.bench_instances(subcircuits)}
    assert found["xdut"][:4] == ["outn", "outp", "0", "vdd"]
    assert found["xdivider"] == ["divider_iref", "outn", "outp", "divider_vdd", "0", "d1n", "d1p"]
    assert found["xload"][1:3] == ["d1n", "d1p"]


def test_bench_instances_refuse_other_ports():
    subcircuits, _ = stress.parse_netlist(".subckt lavco vdd vss out\n.ends\n.subckt lavco_div2 a b\n.ends\n")
    with pytest.raises(stress.StressError):
        stress.bench_instances(subcircuits)


# pair voltages

def waves(**nets):
    return lambda net: np.zeros(4) if net == "0" else np.asarray(nets[net], dtype=float)


def device(path, model, d, g, s, b):
    return stress.Device(path, model, {"d": d, "g": g, "s": s, "b": b})


@pytest.mark.parametrize("larger", ["first", "second"])
def test_largest_pair_is_found_in_either_order(larger):
    big, small = [0, 1.7, 0.2, 0], [0, 1.5, 0.1, 0]
    first = device("x1", "sg13_lv_nmos", "a", "b", "0", "0")
    second = device("x2", "sg13_lv_nmos", "c", "0", "e", "0")
    voltage = waves(a=big if larger == "first" else small, b=[0, 0, 0, 0], c=[0, 0.1, 0, 0],
                    e=small if larger == "first" else big)
    volts, worst, pair, index = stress.pair_extremes([first, second], voltage)[0]
    assert volts == pytest.approx(1.7)
    assert worst.path == ("x1" if larger == "first" else "x2")
    assert pair == ("d-g" if larger == "first" else "g-s")
    assert index == 1


def test_pair_voltage_is_a_magnitude():
    below = device("x1", "sg13_hv_nmos", "a", "g", "0", "0")
    volts, _, pair, _ = stress.pair_extremes([below], waves(a=[0, 0.3, -2.9, 0], g=[0, 0.2, 0.1, 0]))[0]
    assert volts == pytest.approx(3.0)
    assert pair == "d-g"


def test_classes_are_judged_apart():
    lv = device("xlv", "sg13_lv_pmos", "a", "0", "0", "0")
    hv = device("xhv", "sg13_hv_nmos", "b", "0", "0", "0")
    worst = stress.worst_by_kind([lv, hv], waves(a=[0, 1.1, 0, 0], b=[0, 2.5, 0, 0]))
    assert worst["lv"][0] == pytest.approx(1.1) and worst["lv"][1].path == "xlv"
    assert worst["hv"][0] == pytest.approx(2.5) and worst["hv"][1].path == "xhv"


def test_deepest_nmos_terminal_below_the_substrate():
    nmos = device("xn", "sg13_lv_nmos", "a", "0", "s", "0")
    pmos = device("xp", "sg13_lv_pmos", "p", "0", "p", "0")
    voltage = waves(a=[0.5, 0.4, -0.05, 0], s=[0, -0.21, 0.1, 0], p=[0, -0.8, 0, 0])
    volts, worst, terminal, index = stress.deepest_below([nmos, pmos], voltage)
    assert volts == pytest.approx(0.21)
    assert worst.path == "xn" and terminal == "s" and index == 1


def test_no_terminal_below_the_substrate_gives_zero():
    nmos = device("xn", "sg13_lv_nmos", "a", "0", "0", "0")
    assert stress.deepest_below([nmos], waves(a=[0.1, 0.5, 1.0, 0.2]))[0] == 0.0


# raw file and command

def write_raw(path, names, table, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {points or len(table)}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(table, dtype="<f8").tobytes())


def test_raw_file_is_read_back(tmp_path):
    table = np.array([[0, 1.0, 2.0], [1e-9, 1.5, -2.0]])
    write_raw(tmp_path / "run.raw", ["time", "v(a)", "v(x1.b)"], table)
    vectors = stress.read_raw(tmp_path / "run.raw")
    assert vectors["v(x1.b)"] == pytest.approx([2.0, -2.0])
    assert stress.node_vector(vectors, "a") == pytest.approx([1.0, 1.5])
    with pytest.raises(stress.StressError):
        stress.node_vector(vectors, "missing")


def test_cut_raw_file_fails(tmp_path):
    write_raw(tmp_path / "run.raw", ["time", "v(a)"], np.zeros((3, 2)), points=5)
    with pytest.raises(stress.StressError):
        stress.read_raw(tmp_path / "run.raw")


def test_missing_netlist_fails(tmp_path, capsys):
    (tmp_path / "header.spice").write_text(".param vdd=1.32\n")
    code = stress.main(["--folder", str(tmp_path), "--header", str(tmp_path / "header.spice"),
                        "--netlist", str(tmp_path / "cells.spice"), "--top", str(tmp_path / "lavco.spice")])
    assert code != 0
    assert "_v =" not in capsys.readouterr().out


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert stress.main([]) != 0


# decks

TOP = """.subckt lavco vdd vss en mode band2 band1 band0 vtune iref outp outn
.ends
.subckt lavco_div2 vdd vss inp inn outp outn iref
.ends
"""


def deck_lines(band, vtune, stepped=None):
    subcircuits, _ = stress.parse_netlist(TOP)
    deck = stress.build_deck("header.spice", "cells.spice", "", subcircuits, band, vtune, {"0", "xdut.dp", "iref"}, stepped)
    return {line.split()[0]: line for line in deck.splitlines() if line and not line.startswith(("*", "."))}, deck


def source_points(line):
    return line.split("pwl(")[1].rstrip(")").split()


def test_each_band_runs_at_its_own_vtune():
    runs = {name: (band, vtune, stepped) for _, name, band, vtune, stepped in stress.stress_runs()}
    assert runs == {"stress_band0": (0, 0.2, None), "stress_band7": (7, 0.9, (7, 0))}


@pytest.mark.parametrize("band, vtune, bits", [(0, 0.2, ["0", "0", "0"]), (7, 0.9, ["{vdd}"] * 3),
                                                (5, 0.55, ["{vdd}", "0", "{vdd}"])])
def test_deck_drives_the_band_and_vtune(band, vtune, bits):
    lines, deck = deck_lines(band, vtune)
    assert lines["vvtune"].split()[-1] == f"{vtune:g}"
    assert [source_points(lines[f"v{bit}"]) for bit in ("band2", "band1", "band0")] == [["0", bit] for bit in bits]
    assert f"vtune {vtune:g} V" in deck.splitlines()[0]


def test_deck_enables_in_ln_and_visits_lp():
    lines, _ = deck_lines(7, 0.9)
    mode = source_points(lines["vmode"])
    assert mode[:2] == ["0", "{vdd}"]
    assert float(mode[2]) == pytest.approx(stress.TO_LOW_POWER) and mode[5] == "0"
    assert float(mode[6]) == pytest.approx(stress.TO_LOW_NOISE) and mode[9] == "{vdd}"
    enable = source_points(lines["ven"])
    assert float(enable[2]) == pytest.approx(stress.ENABLE) and enable[5] == "{vdd}"
    assert float(enable[6]) == pytest.approx(stress.DISABLE) and enable[9] == "0"


def test_stepped_deck_steps_down_and_back_up():
    lines, deck = deck_lines(7, 0.9, stress.STEPPED)
    for bit in ("band2", "band1", "band0"):
        points = source_points(lines[f"v{bit}"])
        assert points[1] == "{vdd}" and points[5] == "0" and points[9] == "{vdd}"
        assert float(points[2]) == pytest.approx(stress.STEP_AWAY)
        assert float(points[6]) == pytest.approx(stress.STEP_BACK)
    assert lines["vvtune"].split()[-1] == "0.9"
    assert "band 7 stepped to 0 and back, vtune 0.9 V" in deck.splitlines()[0]


def test_band_7_steps_after_its_enable_overshoot_and_before_lp():
    assert stress.ENABLE + 25 * stress.NS < stress.STEP_AWAY < stress.STEP_BACK < stress.TO_LOW_POWER


def test_deck_saves_the_nets_and_kicks_the_drains():
    lines, deck = deck_lines(0, 0.2)
    assert ".save v(iref) v(xdut.dp)" in deck and "v(0)" not in deck
    assert lines["ckickp"].split()[2] == "xdut.dp" and lines["ckickn"].split()[2] == "xdut.dn"
    assert source_points(lines["vkickp"])[-1] == "0.1" and source_points(lines["vkickn"])[-1] == "-0.1"


@pytest.mark.parametrize("order", ["first", "second"])
def test_the_larger_record_is_kept_in_either_order(order):
    small, big = (1.2, "xa", "g-s", 80e-9, "band 0 at vtune 0.2 V"), (1.5, "xb", "g-b", 15e-9, "band 7 at vtune 0.9 V")
    kept = stress.larger(small, big) if order == "first" else stress.larger(big, small)
    assert kept == big
    assert stress.larger(None, small) == small


# start-up without the kick

def parameter_lines(path, name):
    return [k for k, line in enumerate(path.read_text().lower().splitlines())
            if line.startswith(".param") and f"{name}=" in line.replace(" ", "")]


def test_kick_defaults_to_a_tenth_of_a_volt_a_side():
    text = (ROOT / "benches" / "lavco_bench.inc").read_text()
    assert ".param kick_v=0.1" in text
    assert "pwl(0 0 5n 0 5.1n {kick_v})" in text and "pwl(0 0 5n 0 5.1n {-kick_v})" in text


def test_deck_without_the_kick_sets_it_to_zero_after_the_include():
    # ngspice keeps the last definition, so a zero placed before the include would bring the kick back
    deck = ROOT / "benches" / "startup_nokick.sp"
    lines = deck.read_text().lower().splitlines()
    include = lines.index(".include lavco_bench.inc")
    zero = [k for k in parameter_lines(deck, "kick_v") if lines[k].replace(" ", "") == ".paramkick_v=0"]
    assert zero and min(zero) > include
    assert parameter_lines(deck, "kick_v") == zero
