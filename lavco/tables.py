import csv
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from lavco.config import entries

CORNERS = {corner["name"]: (corner["process"], corner["temp"], corner["vdd"]) for corner in entries("corner")}
DEVICES = {
    "sg13_lv_nmos": ("MOSlv", +1, [0.13, 0.5, 1.0]),
    "sg13_lv_pmos": ("MOSlv", -1, [0.13, 0.5, 1.0]),
    "sg13_hv_nmos": ("MOShv", +1, [0.45, 1.0]),
    "sg13_hv_pmos": ("MOShv", -1, [0.45, 1.0]),
}
WIDTH_UM = 10.0
HV_GATE_SWEEP = 1.5
STEP = 0.01
OPERATING = ["ids", "gm", "gds", "cgg", "cgsol", "cgdol"]
COLUMNS = ["l_um", "vgs_v", "vds_v", "id_per_w_ua_um", "gm_id_per_v", "ft_ghz", "delay_ps", "gm_gds"]
GM_ID_TARGET = 10.0


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def deck(device, corner):
    family, polarity, lengths = DEVICES[device]
    process, temperature, vdd = CORNERS[corner]
    models = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    top = HV_GATE_SWEEP if "_hv_" in device else vdd
    lines = [
        f"* {device} at {corner}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".temp {temperature}",
        ".options num_threads=1",
        "vgate gate 0 0",
    ]
    vectors = []
    for index, length in enumerate(lengths):
        lines.append(f"vdrain{index} drain{index} 0 {polarity * vdd / 2:g}")
        lines.append(f"xdevice{index} drain{index} gate 0 0 {device} w={WIDTH_UM:g}u l={length:g}u ng=1")
        vectors += [f"@n.xdevice{index}.n{device}[{name}]" for name in OPERATING]
    sweep = f"dc vgate 0 {polarity * top:g} {polarity * STEP:g}"
    lines += [
        ".control",
        "set num_threads=1",
        "save " + " ".join(vectors),
        sweep,
        "set wr_singlescale",
        "wrdata sweep.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(device, corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(pdk_root() / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "sweep.sp").write_text(deck(device, corner))
    (folder / "sweep.txt").unlink(missing_ok=True)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk_root()), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "sweep.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (folder / "sweep.txt").is_file():
        raise RuntimeError(f"ngspice failed for {device} at {corner}; see {folder / 'sweep.log'}")
    table = np.loadtxt(folder / "sweep.txt")
    lengths = DEVICES[device][2]
    if table.ndim != 2 or table.shape[1] != 1 + len(OPERATING) * len(lengths) or not np.all(np.isfinite(table)):
        raise RuntimeError(f"unexpected sweep output for {device} at {corner}")
    return table


def rows(device, corner, table):
    _, polarity, lengths = DEVICES[device]
    vdd = CORNERS[corner][2]
    gate = np.abs(table[:, 0])
    found = []
    for index, length in enumerate(lengths):
        values = dict(zip(OPERATING, table[:, 1 + index * len(OPERATING):1 + (index + 1) * len(OPERATING)].T))
        current = np.abs(values["ids"])
        transconductance = np.abs(values["gm"])
        capacitance = values["cgg"] + values["cgsol"] + values["cgdol"]
        with np.errstate(divide="ignore", invalid="ignore"):
            gm_id = transconductance / current
            ft = transconductance / (2 * math.pi * capacitance)
            delay = capacitance * vdd / current
            gain = transconductance / np.abs(values["gds"])
        for k in range(len(gate)):
            found.append([length, gate[k], vdd / 2, current[k] * 1e6 / WIDTH_UM,
                          gm_id[k], ft[k] / 1e9, delay[k] * 1e12, gain[k]])
    return found


def at_gm_id(rows_of_length, target=GM_ID_TARGET):
    """Values on the strong-inversion side where gm/ID falls through the target."""
    gm_id = np.array([row[4] for row in rows_of_length])
    peak = int(np.nanargmax(gm_id))
    for k in range(peak, len(gm_id) - 1):
        if gm_id[k] >= target > gm_id[k + 1]:
            share = (gm_id[k] - target) / (gm_id[k] - gm_id[k + 1])
            return [a + share * (b - a) for a, b in zip(rows_of_length[k], rows_of_length[k + 1])]
    return None


def check(summary):
    """The short lv nmos at typical must look like a 130 nm device, or the parameter names were misread."""
    row = summary.get(("sg13_lv_nmos", "typical", 0.13))
    if row is None:
        raise RuntimeError("sg13_lv_nmos at typical never reaches gm/ID 10")
    if not 10 < row[5] < 150:
        raise RuntimeError(f"sg13_lv_nmos fT at gm/ID 10 is {row[5]:.1f} GHz, outside 10 to 150 GHz")
    if not 2 < row[3] < 100:
        raise RuntimeError(f"sg13_lv_nmos ID/W at gm/ID 10 is {row[3]:.2f} uA/um, outside 2 to 100 uA/um")


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m lavco.tables OUTDIR", file=sys.stderr)
        return 2
    output = Path(arguments[0])
    output.mkdir(parents=True, exist_ok=True)
    summary, peaks = {}, {}

    for device in DEVICES:
        for corner in CORNERS:
            table = simulate(device, corner, output / "runs" / f"{device}_{corner}")
            found = rows(device, corner, table)
            with open(output / f"{device}_{corner}.csv", "w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(COLUMNS)
                for row in found:
                    writer.writerow([f"{value:.6g}" for value in row])
            for length in DEVICES[device][2]:
                of_length = [row for row in found if row[0] == length]
                summary[device, corner, length] = at_gm_id(of_length)
                peaks[device, corner, length] = max(row[5] for row in of_length)

    print("ID/W, fT and intrinsic delay at gm/ID = 10 (W = 10 um, VDS = vdd/2)")
    print(f"{'device':14} {'corner':10} {'L um':>5} {'VGS V':>6} {'ID/W uA/um':>10} {'fT GHz':>7} {'delay ps':>8} {'peak fT':>7}")
    for (device, corner, length), row in summary.items():
        if row is None:
            print(f"{device:14} {corner:10} {length:5.2f}  gm/ID 10 not reached")
        else:
            print(f"{device:14} {corner:10} {length:5.2f} {row[1]:6.3f} {row[3]:10.2f} {row[5]:7.1f} {row[6]:8.2f} {peaks[device, corner, length]:7.1f}")
    check(summary)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
