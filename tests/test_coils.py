import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

COILS = Path(__file__).resolve().parent.parent / "cells" / "lavco_coils.spice"
FREQUENCY = 2.44e9
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_coils(path=COILS):
    inductors, couplings = {}, {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        name = fields[0].lower()
        if name.startswith("l"):
            inductors[name] = spice_number(fields[3])
        elif name.startswith("k"):
            couplings[frozenset((fields[1].lower(), fields[2].lower()))] = spice_number(fields[3])
    if len(inductors) != 4 or len(couplings) != 6:
        raise ValueError(f"{path} has {len(inductors)} inductors and {len(couplings)} couplings")
    return inductors, couplings


def inductance_matrix(inductors, couplings):
    names = sorted(inductors)
    matrix = np.zeros((4, 4))
    for i, a in enumerate(names):
        for j, b in enumerate(names):
            k = 1.0 if a == b else couplings[frozenset((a, b))]
            matrix[i, j] = k * math.sqrt(inductors[a] * inductors[b])
    return matrix


def run_ngspice(tmp_path, name, body):
    deck = tmp_path / f"{name}.cir"
    deck.write_text(f"* {name}\n.include {COILS}\n{body}\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    values = dict(re.findall(r"^result (\w+) (\S+)$", result.stdout, re.M))
    if not values:
        raise RuntimeError(f"ngspice printed no result\n{result.stdout}\n{result.stderr}")
    return {key: float(value) for key, value in values.items()}


def differential_drive(tmp_path):
    body = """
xcoils 0 dp dn sp sn 0 lavco_coils
idp 0 dp dc 0 ac 1
idn dn 0 dc 0 ac 1
.control
ac lin 1 2.44g 2.44g
let ratio_p = mag(v(sp)) / mag(v(dp))
let ratio_n = mag(v(sn)) / mag(v(dn))
let phase_p = 180 / pi * ph(v(sp) / v(dp))
let phase_n = 180 / pi * ph(v(sn) / v(dn))
echo result ratio_p $&ratio_p
echo result ratio_n $&ratio_n
echo result phase_p $&phase_p
echo result phase_n $&phase_n
.endc
"""
    return run_ngspice(tmp_path, "differential", body)


def spiral_quality(tmp_path, temperature, simulator_tnom):
    # one coil instance a spiral, driven alone with the others open
    body = f"""
.options temp={temperature} tnom={simulator_tnom}
xd1 0 d1 n1 s1 t1 0 lavco_coils
xd2 0 n2 d2 s2 t2 0 lavco_coils
xs1 0 n3 n4 s3 t3 0 lavco_coils
xs2 0 n5 n6 t4 s4 0 lavco_coils
id1 0 d1 dc 0 ac 1
id2 0 d2 dc 0 ac 1
is1 0 s3 dc 0 ac 1
is2 0 s4 dc 0 ac 1
.control
ac lin 1 2.44g 2.44g
let q_ld1 = imag(v(d1)) / real(v(d1))
let q_ld2 = imag(v(d2)) / real(v(d2))
let q_ls1 = imag(v(s3)) / real(v(s3))
let q_ls2 = imag(v(s4)) / real(v(s4))
echo result q_ld1 $&q_ld1
echo result q_ld2 $&q_ld2
echo result q_ls1 $&q_ls1
echo result q_ls2 $&q_ls2
.endc
"""
    return run_ngspice(tmp_path, f"quality_{temperature}_{simulator_tnom}", body)


def test_inductance_matrix_positive_definite():
    inductors, couplings = read_coils()
    eigenvalues = np.linalg.eigvalsh(inductance_matrix(inductors, couplings))
    assert eigenvalues.min() > 0.01 * eigenvalues.max()


def test_named_couplings_alone_are_not_positive_definite():
    inductors, couplings = read_coils()
    for pair in (("ld1", "ls2"), ("ld2", "ls1"), ("ls1", "ls2")):
        couplings[frozenset(pair)] = 0.0
    assert np.linalg.eigvalsh(inductance_matrix(inductors, couplings)).min() < 0


def test_garbled_coil_file_is_refused(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(COILS.read_text().replace("kss ls1 ls2 -0.388", "kss ls1 ls2 -0.3x8"))
    with pytest.raises(ValueError):
        read_coils(garbled)
    truncated = tmp_path / "truncated.spice"
    truncated.write_text(COILS.read_text().replace("kss ls1 ls2 -0.388", ""))
    with pytest.raises(ValueError):
        read_coils(truncated)


def test_source_follows_own_drain(tmp_path):
    inductors, _ = read_coils()
    expected = 0.71 * math.sqrt(inductors["ls1"] / inductors["ld1"])
    result = differential_drive(tmp_path)
    for side in "pn":
        assert abs(result[f"phase_{side}"]) < 10
        assert result[f"ratio_{side}"] == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("temperature, simulator_tnom, quality", [
    (27, 27, 10.0),
    (27, 50, 10.0),
    (105, 27, 10.0 / (1 + 3.9e-3 * 78)),
])
def test_spiral_quality(tmp_path, temperature, simulator_tnom, quality):
    result = spiral_quality(tmp_path, temperature, simulator_tnom)
    for name in ("q_ld1", "q_ld2", "q_ls1", "q_ls2"):
        assert result[name] == pytest.approx(quality, rel=0.02), name
