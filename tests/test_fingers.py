from pathlib import Path

import pytest

from lavco.fingers import merge, parse_mos, value

CASE = Path(__file__).resolve().parent / "cases" / "fingers" / "extracted.spice"


def merged_devices(lines):
    devices = {}
    for line in merge(lines):
        parsed = parse_mos(line.replace(" m=", " mult="))
        if parsed:
            nets, model, params = parsed
            devices[(tuple(nets), params["w"])] = params
    return devices


def junctions(lines):
    total = {k: 0.0 for k in ("ad", "as", "pd", "ps")}
    for line in lines:
        parsed = parse_mos(line.replace(" m=", " mult="))
        if parsed:
            _, _, params = parsed
            count = int(params.get("mult", "1"))
            for k in total:
                total[k] += count * value(params.get(k, "0"))
    return total


def test_parallel_fingers_become_one_instance():
    devices = merged_devices(CASE.read_text().splitlines())
    assert devices[(("d", "g", "s", "b"), "2.5u")]["mult"] == "4"


def test_mirrored_finger_keeps_its_junctions_on_the_right_net():
    devices = merged_devices(CASE.read_text().splitlines())
    finger = devices[(("d", "g", "s", "b"), "2.5u")]
    # X1 has its 0.85p on the net s, which is the source of the merged device
    assert value(finger["as"]) * 4 == pytest.approx(0.475e-12 * 2 + 0.85e-12 + 0.1e-9, rel=1e-6, abs=0)
    assert value(finger["ad"]) * 4 == pytest.approx(0.475e-12 * 4, rel=1e-6, abs=0)


def test_other_gates_widths_and_dummies_stay_apart():
    devices = merged_devices(CASE.read_text().splitlines())
    assert set(devices) == {(("d", "g", "s", "b"), "2.5u"), (("d", "b", "s", "b"), "2.5u"),
                            (("d", "g", "s", "b"), "5u"), (("s", "s", "s", "b"), "2.5u")}


# a mirrored finger's drain junction becomes the merged source's, so the sums are compared
def test_total_junction_area_and_perimeter_are_kept():
    lines = CASE.read_text().splitlines()
    before, after = junctions(lines), junctions(merge(lines))
    assert after["ad"] + after["as"] == pytest.approx(before["ad"] + before["as"], rel=1e-5, abs=0)
    assert after["pd"] + after["ps"] == pytest.approx(before["pd"] + before["ps"], rel=1e-5, abs=0)


def test_other_lines_are_copied():
    lines = CASE.read_text().splitlines()
    kept = [line for line in merge(lines) if not line.startswith("Xf")]
    assert kept == [line for line in lines if not parse_mos(line)]


def test_an_unread_word_fails():
    with pytest.raises(ValueError, match="unparsed"):
        merge(["X0 d g s b sg13_hv_nmos w=2.5u l=0.45u nrd"])


def test_an_already_multiplied_finger_fails():
    with pytest.raises(ValueError, match="multiplied"):
        merge(["X0 d g s b sg13_hv_nmos w=2.5u l=0.45u m=2"])


# the switch level's PMOS sit in an n-well of their own, so a finger's bulk keeps it apart
def test_fingers_on_another_well_stay_apart():
    lines = [
        "X0 d g s vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0",
        "X1 d g s level sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=2u l=0.13u pre_layout=0",
        "X2 s g d vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0",
    ]
    devices = {}
    for line in merge(lines):
        nets, _, params = parse_mos(line.replace(" m=", " mult="))
        devices[nets[3]] = params
    assert set(devices) == {"vdd", "level"}
    assert devices["vdd"]["mult"] == "2"
    assert devices["level"]["mult"] == "1"
    assert value(devices["level"]["ad"]) == pytest.approx(0.34e-12, rel=1e-6, abs=0)
