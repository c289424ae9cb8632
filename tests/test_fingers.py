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
