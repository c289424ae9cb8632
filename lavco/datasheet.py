import argparse
import contextlib
import hashlib
import io
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from lavco import measure
from lavco.config import CONFIG, entries, extracted_cells, limit_text
from lavco.results import drawn_cells, load_values, met, pending_rows, worst

CORE = "lavco_core"
TOP = "lavco"
TOP_NETLIST = "cells/lavco.spice"
PENDING = "signoff/pending"
README = "README.md"

MODES = {"ln": "low-noise", "lp": "low-power"}
VTUNE_LOW = 0.2
VTUNE_HIGH = 0.9
IREF_UA = 50
ENABLE_NS = 5.0
# the power-up rule and the hand runs behind it, which are not part of a signoff run; the
# start-up benches themselves enable from the DC operating point, with the bias settled
POWER_UP_RULE = ("en must be held low while vdd and iref come up and for at least 4 us after both are present, and the "
                 "specification's start-up time holds from such an enable. An enable sooner than that, or en held high "
                 "through power-up, starts late: an enable 2 us after the supply came up started late at slow_hot at band 0 "
                 "in both modes, and one 1 us after it did not start at slow_cold in lp.")
POWER_UP_RUNS = ("The 4 us comes from power-up runs of the startup_lp and startup_ln decks on the extracted core of "
                 "commits 6a83ee5 (slow_hot) and a89e7b5 (slow_cold), whose circuits are the same, outside the run above: "
                 "vdd, the divider's supply, the pin drivers and iref ramped from 0 in 10 ns with en low, and en and the "
                 "kick rose a set wait after the ramp. At slow_hot at band 0 and vtune 0.2 V the carrier settles from the "
                 "operating point at 185 mV per side in lp and 300 mV in ln. In lp, from 4 us it reached 90% of that in "
                 "58.5 ns with 404 mVpp at the buffer, and from 5 us in 51.3 ns; from 2.5 and 3 us it did not reach 90% "
                 "within 400 ns, and from 2 us the carrier stayed under 10 mV per side for 270 ns and the buffer gave 265 "
                 "mVpp 400 ns after enable. In ln, from 3 us it took 57.1 ns, from 4 us 43.6 ns with 816 mVpp and from 5 us 39.7 ns; from 2 "
                 "us it did not reach 90% within 400 ns. The slow nodes there are the switch level and vbias, each behind "
                 "a 100 kohm filter: with en held low they were at 0.673 and 0.850 V 2 us after the ramp and at 0.808 and "
                 "0.958 V after 4 us, against 0.871 and 1.004 V after 10 us. At slow_cold in lp at band 4 and vtune 0.55 V"
                 " the slow node is the lp segments' gate line: from 2, 3 and 5 us the carrier reached 90% of its settled "
                 "482 mV in 26.9, 18.3 and 15.8 ns, where the bench from the operating point gives 15.7 ns, from 1.5 us it"
                 " was at 169 mV 200 ns after enable, and from 1 us there was no carrier. With en rising with the pin "
                 "drivers' supply through the ramp there was no carrier 1 us after it.")
OFFSET_HZ = 1e6
SLOW_GAINS = ("core_noise_pa", "pushing_mhz_per_ma", "gate_gain_mhz_per_v", "kvco_mhz_per_v")
TUNE_PLOT_CORNERS = ["slow_cold", "slow_hot", "fast_hot"]
PLOT_SIZE = (6, 3.5)
PLOT_DPI = 100
UNITS = {"temp": "C", "vdd": "V"}


class DatasheetError(Exception):
    pass


# run identity and sources

def read_run_id(path):
    """commit, date and dirty from the key = value file that make test writes before signoff runs."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing, so the commit and date of the run are unknown "
                             "(make test writes it before signoff runs; give another file with --run-id)")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        key, equals, value = text.partition("=")
        if not equals:
            raise DatasheetError(f"{path}:{number} is not a 'key = value' line: {line}")
        found[key.strip()] = value.strip()
    for key in ("commit", "date", "dirty"):
        if not found.get(key):
            raise DatasheetError(f"{path} gives no {key}")
    if found["dirty"] not in ("yes", "no"):
        raise DatasheetError(f"{path} gives dirty = {found['dirty']}, not yes or no")
    return found


def read_json(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing, so there is no {what}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON ({error})") from None


def check_inputs(report_path, report, products):
    """Normalised paths of the inputs whose sha256 in the report matches the file here.

    Paths under build/ are the run's own products, so they are looked up in the build folder that
    holds the run folder; every other path is a source and is looked up in this tree.
    """
    inputs = report.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise DatasheetError(f"{report_path} lists no input hashes, so its sources cannot be matched with this tree")
    stale, checked = [], set()
    for name, digest in inputs.items():
        relative = Path(os.path.normpath(name))
        path = Path(products, *relative.parts[1:]) if relative.parts[0] == "build" else relative
        if not path.is_file():
            stale.append(f"{relative} is missing")
        elif hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            stale.append(f"{relative} differs")
        else:
            checked.add(str(relative))
    if stale:
        raise DatasheetError(f"{report_path} was made from other sources than this tree, so the datasheet would "
                             f"describe other circuits: {', '.join(sorted(set(stale)))}")
    return checked


def read_figures(path):
    """name = value lines of a post script's log; other lines are notes."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if not match:
            continue
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise DatasheetError(f"{path} prints {match[1]} as {match[2]}, which is not a number") from None
    return found


class Run:
    """One finished signoff run of the configuration, with its sources matched against this tree."""

    def __init__(self, folder, run_id, config=CONFIG, pending=PENDING):
        self.folder = Path(folder)
        self.identity = read_run_id(run_id)
        self.name = Path(config).stem

        self.report_path = self.folder / self.name / "report.json"
        self.report = read_json(self.report_path, "signoff report of the run")
        if self.report.get("name") != self.name:
            raise DatasheetError(f"{self.report_path} is the report of {self.report.get('name')}, not of {self.name}")
        self.checked = check_inputs(self.report_path, self.report, self.folder.parent)
        core_path = self.folder / CORE / "report.json"
        self.core_report = None
        if core_path.is_file():
            self.core_report = read_json(core_path, "report of the drawn core")
            self.checked |= check_inputs(core_path, self.core_report, self.folder.parent)

        self.spec = self.folder / self.name / "spec"
        values = self.spec / "values.csv"
        if not values.is_file():
            raise DatasheetError(f"{values} is missing, so the run recorded no figure")
        self.corners = entries("corner", config)
        self.corner_names = [corner["name"] for corner in self.corners]
        self.vdd = {corner["name"]: corner["vdd"] for corner in self.corners}
        self.values = load_values(values, self.corner_names)
        self.rows = entries("spec", config)
        self.pending = pending_rows(pending)
        self.benches = {path.name for path in self.spec.iterdir() if path.is_dir()}

        cells = tomllib.loads(Path(config).read_text()).get("library", {}).get("cells", [])
        try:
            self.drawn = [cell for cell in drawn_cells(self.report_path, cells) if cell in extracted_cells(config)]
        except ValueError as error:
            labels = {netlist for row in self.values.values() for found in row.values() for _, netlist in found}
            if labels != {"extracted"}:
                raise DatasheetError(str(error)) from None
            self.drawn = []
        self.schematic_cells = [cell for cell in cells if cell not in self.drawn]

    def figures(self, bench, corner):
        """What the bench's post script printed at the corner, or {} when it has no log there."""
        log = self.spec / bench / corner / "post.log"
        return read_figures(log) if log.is_file() else {}

    def model_run(self):
        return (self.spec / "model").is_dir()


# specification rows

def first_clause(reason):
    """The reason up to its first colon or semicolon, else its first comma, outside parentheses."""
    for stops in (":;", ","):
        depth = 0
        for index, char in enumerate(reason):
            if char == "(":
                depth += 1
            elif char == ")":
                depth -= 1
            elif depth == 0 and char in stops:
                return reason[:index].strip()
    return reason.strip()


def source_of(row, labels, drawn):
    if row["figure"].startswith("model."):
        return "model"
    if labels == {"extracted"}:
        return "extracted"

    # signoff labels a run schematic when any cell is one, so the drawn cells are named from its notes
    if drawn:
        return "extracted " + ", ".join(drawn)
    return "schematic"


def conditions(at):
    return ", ".join(f"{value:g} {UNITS.get(key, key)}" if UNITS.get(key) else f"{key} {value}" for key, value in at.items())


def characterise(row, measured, corners, drawn, pending, benches):
    """A row's figure at each corner with its worst, min, typical and max, verdict and source."""
    judged = ["typical"] if row.get("samples") else row.get("corners", corners)
    ran = row["figure"].partition(".")[0] in benches
    cells, verdicts, figures, labels = {}, [], [], set()
    for corner in corners:
        if corner not in judged:
            cells[corner] = ""
            continue
        found = measured.get(corner, [])
        if not found:
            cells[corner] = "no figure" if ran else "not run"
            verdicts.append(False)
            continue
        values = [value for value, _ in found]
        figures += values
        labels.update(netlist for _, netlist in found)
        value = worst(row, values)
        verdicts.append(met(row, value))
        text = f"{value:.4g}"
        if len(values) > 1:
            text += f" (worst of {len(values)} samples)"
        if row.get("at"):
            text += f" (at {conditions(row['at'])})"
        cells[corner] = text + ("" if verdicts[-1] else " ✗")

    typical = None
    if "typical" in judged and not row.get("samples") and measured.get("typical"):
        typical = worst(row, [value for value, _ in measured["typical"]])
    if not figures and not ran:
        verdict = "not run"
    else:
        verdict = "yes" if verdicts and all(verdicts) else "no"
    notes = []
    if row.get("stretch"):
        notes.append("stretch")
    if row["name"] in pending:
        notes.append("pending: " + first_clause(pending[row["name"]]))
    return {"cells": cells, "min": min(figures) if figures else None, "typical": typical,
            "max": max(figures) if figures else None, "met": verdict, "notes": notes,
            "source": source_of(row, labels, drawn)}


def judged_text(row, corners):
    if row.get("samples"):
        where = f"typical, {row['samples']} fixed-seed mismatch samples"
    elif row.get("corners"):
        where = ", ".join(row["corners"])
    else:
        where = "every corner"
    if row.get("at"):
        where += f" at {conditions(row['at'])}"
    return where + (f" ({row['reason']})" if row.get("reason") else "")


# tuning

def tune_carriers(run, corner):
    """{mode: (carriers at vtune low, carriers at vtune high)} in GHz, None for a band without a carrier."""
    folder = run.spec / "tune" / corner
    figures = run.figures("tune", corner)
    pattern = re.compile(r"f_(ln|lp)_(lo|hi)_band\d_ghz")
    if not any(pattern.fullmatch(name) for name in figures):
        figures = remeasure_tune(folder, run.vdd[corner])
    carriers = {}
    for mode in MODES:
        carriers[mode] = tuple([figures.get(f"f_{mode}_{end}_band{band}_ghz") for band in range(measure.BANDS)]
                               for end in ("lo", "hi"))

    # the bench prints ln gains itself, which pins the vtune span that the gains here assume
    for band, (low, high) in enumerate(zip(*carriers["ln"])):
        printed = figures.get(f"kvco_ln_band{band}_mhz_per_v")
        if printed is not None and low is not None and high is not None:
            if abs(gain(low, high) - printed) > 0.05:
                raise DatasheetError(f"tune at {corner} prints {printed:g} MHz/V for ln band {band}, against "
                                     f"{gain(low, high):.6g} from its carriers over {VTUNE_HIGH - VTUNE_LOW:g} V")
    return carriers


def remeasure_tune(folder, vdd):
    """The tune figures from the bench's waveforms, through lavco.measure with the post step's own defaults."""
    output, errors = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
        status = measure.main(["tune", "--folder", str(folder), "--vdd", str(vdd),
                               "--vtune-low", str(VTUNE_LOW), "--vtune-high", str(VTUNE_HIGH)])
    if status:
        raise DatasheetError(f"the tune waveforms in {folder} could not be measured: {errors.getvalue().strip()}")
    found = {}
    for line in output.getvalue().splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return found


def gain(low_ghz, high_ghz):
    return (high_ghz - low_ghz) * 1e3 / (VTUNE_HIGH - VTUNE_LOW)


# figure of merit

def figure_of_merit(pn_dbc, carrier_hz, power_mw, offset_hz=OFFSET_HZ):
    """FOM = PN - 20 log10(f0 / df) + 10 log10(P / 1 mW)."""
    if carrier_hz <= 0 or power_mw <= 0:
        raise DatasheetError(f"a figure of merit needs a positive carrier and power, not {carrier_hz:g} Hz and {power_mw:g} mW")
    return pn_dbc - 20 * math.log10(carrier_hz / offset_hz) + 10 * math.log10(power_mw)


def read_model(run, corner, mode):
    """The model bench's record for a mode at a corner, or None where it wrote none."""
    path = run.spec / "model" / corner / f"model_{mode}.json"
    if not path.is_file():
        return None
    record = read_json(path, "model record")
    if record.get("corner") != corner or record.get("mode") != mode:
        raise DatasheetError(f"{path} is the record of {record.get('mode')} at {record.get('corner')}, not of {mode} at {corner}")
    figures = record.get("figures", {})
    pn = figures.get("pn_dbc")
    if not isinstance(pn, (int, float)) or not pn < 0:
        raise DatasheetError(f"{path} gives phase noise {pn!r}, which is not a negative number in dBc/Hz")
    curve = record.get("curve", {})
    offsets = curve.get("offset_hz", [])
    traces = [curve.get("total_dbc", [])] + list(curve.get("contributors", {}).values())
    if not offsets or any(len(trace) != len(offsets) for trace in traces):
        raise DatasheetError(f"{path} has a phase-noise curve whose offsets and densities differ in length")
    for name in SLOW_GAINS:
        value = figures.get(name)
        if value is not None and (not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value)):
            raise DatasheetError(f"{path} gives {name} as {value!r}, which is not a number")
    return record


def contributor_at(record, name, offset_hz=OFFSET_HZ):
    """A contributor of the model's curve at an offset, interpolated on the log of the offset, or None."""
    curve = record["curve"]
    trace = curve.get("contributors", {}).get(name)
    offsets = curve["offset_hz"]
    if trace is None or not offsets[0] <= offset_hz <= offsets[-1]:
        return None
    return float(np.interp(math.log10(offset_hz), np.log10(offsets), trace))


def slow_gain_rows(records, corners):
    """Per mode and corner: the core current and its noise, the local current pushing, the gate-bias gain and the
    tuning gain, each gain beside the term it carries."""
    found = []
    for mode in MODES:
        for corner in corners:
            record = records[mode].get(corner)
            if record is None:
                found.append([mode, corner] + ["no figure"] * 8)
                continue
            figures = record["figures"]
            found.append([mode, corner] + [number(value) or "no figure" for value in (
                figures.get("core_ma"), figures.get("core_noise_pa"), figures.get("pushing_mhz_per_ma"),
                contributor_at(record, "core current"), figures.get("gate_gain_mhz_per_v"),
                contributor_at(record, "pair gate bias"), figures.get("kvco_mhz_per_v"),
                contributor_at(record, "varactor control line"))])
    return found


def merit_rows(run):
    """Per mode and corner: carrier, core power, model phase noise and the figure of merit, None where missing."""
    found = []
    for mode in MODES:
        for corner in run.corner_names:
            figures = run.figures(f"startup_{mode}", corner)
            carrier = figures.get("f_ghz")
            power = figures["core_ma"] * run.vdd[corner] if "core_ma" in figures else None
            record = read_model(run, corner, mode) if run.model_run() else None
            pn = record["figures"]["pn_dbc"] if record else None
            merit = figure_of_merit(pn, carrier * 1e9, power) if None not in (pn, carrier, power) else None
            found.append({"mode": mode, "corner": corner, "carrier": carrier, "power": power, "pn": pn, "fom": merit})
    return found


# plots

def save(figure, path):
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=PLOT_DPI)
    plt.close(figure)


def plot_startup(run, mode, path):
    """Per-side envelope of dp - dn against time from enable at every corner; corners without a carrier are returned."""
    figure, axes = plt.subplots(figsize=PLOT_SIZE)
    missing = []
    for corner in run.corner_names:
        record = run.spec / f"startup_{mode}" / corner / "startup.txt"
        time, vectors = measure.read_waveforms(record, len(measure.STARTUP_COLUMNS))
        carrier = measure.Oscillation(time, vectors[0] - vectors[1], time[-1], start=time[0])
        if carrier.envelope is None:
            missing.append(corner)
            continue
        axes.plot(carrier.time * 1e9 - ENABLE_NS, carrier.envelope * 1e3, linewidth=0.9, label=corner)
    axes.set_xlabel("time from enable (ns)")
    axes.set_ylabel("carrier per side (mV)")
    axes.set_title(f"Start-up envelope, {mode} ({MODES[mode]}), band 4, vtune 0.55 V", fontsize=9)
    axes.set_xlim(left=-ENABLE_NS)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(figure, path)
    return missing


def plot_tuning(run, mode, carriers, path):
    corners = [corner for corner in TUNE_PLOT_CORNERS if corner in carriers]
    figure, panels = plt.subplots(1, len(corners), figsize=PLOT_SIZE, sharey=True, squeeze=False)
    colours = plt.get_cmap("viridis")
    for panel, corner in zip(panels[0], corners):
        low, high = carriers[corner][mode]
        for band in range(measure.BANDS):
            if low[band] is None or high[band] is None:
                continue
            panel.plot([VTUNE_LOW, VTUNE_HIGH], [low[band], high[band]], marker="o", markersize=3, linewidth=0.9,
                       color=colours(band / (measure.BANDS - 1)), label=f"band {band}")
        panel.set_title(corner, fontsize=8)
        panel.set_xticks([VTUNE_LOW, VTUNE_HIGH])
        panel.set_xlabel("vtune (V)")
        panel.grid(alpha=0.3)
    panels[0][0].set_ylabel("carrier (GHz)")
    panels[0][0].legend(fontsize=6, ncol=2)
    figure.suptitle(f"Carrier per band, {mode}, measured at the two ends of the vtune range", fontsize=9)
    save(figure, path)


PHASE_NOISE_RANGE = (-180, -30)


def plot_phase_noise(records, mode, path):
    figure, axes = plt.subplots(figsize=PLOT_SIZE)
    for corner, record in records.items():
        curve = record["curve"]
        axes.semilogx(curve["offset_hz"], curve["total_dbc"], linewidth=1.0, label=f"{corner}, total")
    if "typical" in records:
        curve = records["typical"]["curve"]
        for name, trace in curve.get("contributors", {}).items():
            # a share that never reaches the plot's range is left out of it
            if max(trace) > PHASE_NOISE_RANGE[0]:
                axes.semilogx(curve["offset_hz"], trace, linewidth=0.7, linestyle="--", label=f"typical, {name}")
    label = next(iter(records.values())).get("label", "model estimate")
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_ylim(*PHASE_NOISE_RANGE)
    axes.set_title(f"Phase noise, {mode} ({MODES[mode]})\n{label}", fontsize=9)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=6)
    save(figure, path)


# document

def tree(identity):
    return "tree with uncommitted changes" if identity["dirty"] == "yes" else "clean tree"


def words(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def number(value, digits=4):
    return "" if value is None else f"{value:.{digits}g}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def top_ports(path=TOP_NETLIST):
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == TOP:
            return words[2:]
    raise DatasheetError(f"{path} has no .subckt {TOP} line")


def pin_rows(run):
    supply = [corner["vdd"] for corner in run.corners]
    limits = {row["name"]: row for row in run.rows}
    described = {
        "vdd": ("supply", f"{min(supply):g} to {max(supply):g} V", "Core, bias and buffer supply"),
        "vss": ("ground", "0 V", "Ground and substrate"),
        "en": ("input", "CMOS, 0 V or vdd", f"Enable, active high. {POWER_UP_RULE}"),
        "mode": ("input", "CMOS, 0 V or vdd", "High selects ln, low selects lp"),
        "band2": ("input", "CMOS, 0 V or vdd", "Band code, most significant bit"),
        "band1": ("input", "CMOS, 0 V or vdd", "Band code"),
        "band0": ("input", "CMOS, 0 V or vdd", "Band code, least significant bit"),
        "vtune": ("input", f"{VTUNE_LOW:g} to {VTUNE_HIGH:g} V", "Varactor control from the loop filter, a higher voltage gives a higher carrier"),
        "iref": ("input", f"{IREF_UA} uA into the pin, pin at most {limits['iref_pin_ln']['max']:g} V",
                 "Bias reference, sunk in every state of en and mode"),
        "outp": ("output", f"at least {limits['buffer_ln']['min']:g} mVpp differential", "Buffer output into the divide-by-2 latch"),
        "outn": ("output", f"at least {limits['buffer_ln']['min']:g} mVpp differential", "Buffer output, complement of outp"),
    }
    ports = top_ports()
    unknown = [port for port in ports if port not in described]
    gone = [port for port in described if port not in ports]
    if unknown or gone:
        raise DatasheetError(f"the ports of {TOP} in {TOP_NETLIST} differ from the pin table: "
                             f"undescribed {', '.join(unknown) or 'none'}, no longer there {', '.join(gone) or 'none'}")
    return [(f"`{port}`",) + described[port] for port in ports]


def layout_area(run):
    """(text, where it came from) for the drawn core's area."""
    figures = (run.core_report or {}).get("figures", {})
    area = figures.get(f"{CORE}.area_um2")
    if isinstance(area, (int, float)):
        return f"{area:,.0f} um²", f"as recorded by the LVS check of {CORE} in this run"
    match = re.search(r"core measures ([\d.]+) by ([\d.]+) um", Path(README).read_text())
    if not match:
        raise DatasheetError(f"the run has no area of {CORE} and {README} gives no size of the core")
    width, height = float(match[1]), float(match[2])
    return f"{width:g} by {height:g} um ({width * height:,.0f} um²)", "as the README's Layout section gives it, since the run recorded no area"


def check_items(report, check):
    found = report.get("checks", {}).get(check, {})
    return found.get("status", "not run"), "; ".join(item.get("text", "") for item in found.get("items", []))


def render(run, out, plots):
    identity = run.identity
    corners = run.corner_names

    def link(name):
        return os.path.relpath(plots / name, out.parent)

    lines = ["# LAVCO datasheet", "",
             f"This datasheet is generated by lavco/datasheet.py from the signoff run of commit {identity['commit']} "
             f"on {identity['date']} ({tree(identity)}). It is rewritten by `make datasheet` and is not edited by hand.", ""]

    # overview
    lines += ["## Overview", "",
              "LAVCO is a 2.4 GHz LC VCO hard block for the radio synthesizer of a wireless microcontroller, on IHP SG13G2 "
              "at transistor level. Its core is a cross-coupled sg13_hv_nmos pair on a three-spiral transformer. The two drain "
              "spirals are coupled in anti-phase, and each drain spiral drives its own source spiral in phase, so the drains "
              "swing above vdd and the sources below their centre tap. A segmented tail sets the core current for the "
              "low-noise mode (ln) or the low-power mode (lp), which serves duty-cycled listening. A MOS varactor pair and a "
              "3-bit cap_cmim bank tune the carrier, and a differential buffer with rppd loads drives the first divide-by-2 "
              "latch of the synthesizer's feedback divider. The coils are a lumped model outside the drawn core.", ""]

    # pins
    lines += ["## Pins", ""]
    lines += table(["Pin", "Direction", "Level", "Function"], pin_rows(run))
    lines += ["", "The band code selects the cap_cmim bank, and a higher code gives a higher carrier. iref must be fed from a "
                  "current source in every state, because the bias block sinks it whether or not en is asserted.", ""]

    # operating conditions
    supply = [corner["vdd"] for corner in run.corners]
    temperature = [corner["temp"] for corner in run.corners]
    lines += ["## Operating conditions", "",
              f"The IP operates from {min(supply):g} to {max(supply):g} V at {min(temperature):g} to {max(temperature):g} C. "
              f"The run judged it at the {len(corners)} corners below, with the passives (res, cap, hbt) at the kit's corner "
              "given for each.", ""]
    lines += table(["Corner", "Process", "vdd (V)", "Temperature (C)", "Passives"],
                   [(corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                     corner.get("res", "nominal") if len({corner.get(key) for key in ("res", "cap", "hbt")}) == 1
                     else ", ".join(f"{key} {corner.get(key, 'nominal')}" for key in ("res", "cap", "hbt")))
                    for corner in run.corners])
    lines += [""]

    # characteristics
    summaries = {row["name"]: characterise(row, run.values.get(row["name"], {}), corners, run.drawn, run.pending, run.benches)
                 for row in run.rows}
    lines += ["## Electrical characteristics", "",
              "The tables list every row of the specification's limits and every row that the project adds, with its "
              "figure at each corner where it is judged (✗ marks a miss) and its least, typical and greatest figure. Min and Max span "
              "every corner and sample of the row, and Typ is the typical corner. In the Source column, \"model\" marks a "
              "figure of the phase-noise model, \"extracted\" names the cells that the run simulated from their layout "
              "extraction, and \"schematic\" marks a run on schematics alone. "
              + (f"In this run {words(run.drawn)} was simulated from its extraction and "
                 f"{words(run.schematic_cells)} from their schematics." if run.drawn else ""), ""]
    lines += table(["Row", "Parameter", "Judged at"],
                   [(f"`{row['name']}`", row.get("about", ""), judged_text(row, corners)) for row in run.rows])
    lines += [""]
    records = []
    for row in run.rows:
        found = summaries[row["name"]]
        verdict = found["met"] + (f" ({', '.join(found['notes'])})" if found["notes"] else "")
        records.append([f"`{row['name']}`", limit_text(row)] + [found["cells"][corner] for corner in corners]
                       + [number(found["min"]), number(found["typical"]), number(found["max"]), verdict, found["source"]])
    lines += table(["Row", "Limit"] + corners + ["Min", "Typ", "Max", "Met", "Source"], records)
    lines += [""]

    missed = [row["name"] for row in run.rows if summaries[row["name"]]["met"] == "no" and not row.get("stretch")]
    not_run = [row["name"] for row in run.rows if summaries[row["name"]]["met"] == "not run"]
    stretch = [row["name"] for row in run.rows if row.get("stretch") and summaries[row["name"]]["met"] != "yes"]
    stretch_names = {row["name"] for row in run.rows if row.get("stretch")}
    unlisted = [name for name in missed + not_run if name not in run.pending and name not in stretch_names]
    shifted = {}
    for row in run.rows:
        if row.get("at"):
            where = words(row.get("corners", corners))
            changes = words(f"{'the temperature' if key == 'temp' else key} at {conditions({key: value})}"
                            for key, value in row["at"].items())
            shifted.setdefault((where, changes), []).append(row["name"])
    for (where, changes), names in shifted.items():
        lines += [f"The rows {words(names)} are run at {where} with {changes}."]
    if missed:
        lines += [f"The run missed {len(missed)} binding rows: {words(missed)}."]
    if not_run:
        benches = sorted({row["figure"].partition('.')[0] for row in run.rows if row["name"] in not_run})
        lines += [f"The {words(benches)} bench was not part of the run, so {words(not_run)} "
                  "have no figure and are marked not run."]
    if stretch:
        lines += [f"The stretch rows {words(stretch)} are not met. Stretch rows gate nothing."]
    lines += [("Every missed or unrun binding row is on the pending list, and its reason there is shortened here to its first clause."
               if not unlisted else f"The rows {words(unlisted)} are missed but not on the pending list."),
              f"signoff's verdict on the run was {run.report.get('verdict', 'not given')}.", ""]

    # tuning
    carriers = {corner: tune_carriers(run, corner) for corner in corners}
    lines += ["## Tuning", "",
              f"The tune bench holds vtune at {VTUNE_LOW:g} V and at {VTUNE_HIGH:g} V, the two ends of its range, and steps the "
              "band code from 0 to 7 in each mode. The carrier of each band is read in the second half of its slot. The "
              f"tuning gain is the change of the carrier over the {VTUNE_HIGH - VTUNE_LOW:g} V between the two ends, so it is "
              "a mean over the range and not the slope at any one vtune.", ""]
    for mode in MODES:
        lines += [f"### Bands in {mode} ({MODES[mode]})", "",
                  f"Carrier at vtune {VTUNE_LOW:g} V and {VTUNE_HIGH:g} V (GHz):", ""]
        band_rows, gain_rows = [], []
        for band in range(measure.BANDS):
            spans, gains = [], []
            for corner in corners:
                low, high = (carriers[corner][mode][0][band], carriers[corner][mode][1][band])
                spans.append(f"{low:.4f} to {high:.4f}" if low is not None and high is not None
                             else f"{number(low, 5) or 'no carrier'} to {number(high, 5) or 'no carrier'}")
                gains.append(f"{gain(low, high):.1f}" if low is not None and high is not None else "no figure")
            band_rows.append([str(band)] + spans)
            gain_rows.append([str(band)] + gains)
        lines += table(["Band"] + corners, band_rows)
        lines += ["", f"Tuning gain over vtune {VTUNE_LOW:g} to {VTUNE_HIGH:g} V (MHz/V):", ""]
        lines += table(["Band"] + corners, gain_rows)
        plot_tuning(run, mode, carriers, plots / f"tuning_{mode}.png")
        lines += ["", f"![Carrier per band in {mode} at {', '.join(TUNE_PLOT_CORNERS)}]({link(f'tuning_{mode}.png')})", "",
                  f"Each line joins the two carriers of one band measured at vtune {VTUNE_LOW:g} and {VTUNE_HIGH:g} V. "
                  "The carrier between the two ends was not measured, and the varactor's C-V curve is not a straight line.", ""]

    # start-up
    lines += ["## Start-up", "",
              f"The start-up benches enable the IP at {ENABLE_NS:g} ns at band 4 and vtune 0.55 V, with a small differential "
              "kick through a source impedance at the same moment. The plots show the carrier per side (a quarter of the "
              "differential peak-to-peak envelope of dp and dn, from lavco.measure) against time from enable, at every corner. "
              "The rows startup_ln and startup_lp above give the time to 90% of the final amplitude. The benches start "
              "from the DC operating point with en low, so the bias has settled before enable.", "",
              POWER_UP_RULE + " " + POWER_UP_RUNS, ""]
    for mode in MODES:
        missing = plot_startup(run, mode, plots / f"startup_envelope_{mode}.png")
        lines += [f"![Start-up envelope in {mode}]({link(f'startup_envelope_{mode}.png')})", ""]
        if missing:
            lines += [f"The start-up record of {mode} has no carrier at {', '.join(missing)}, so no envelope is drawn there.", ""]

    # pushing
    lines += ["## Frequency pushing", "",
              "The pushing bench runs ln at band 4 and vtune 0.55 V with the supply 50 mV either side of the corner's vdd, "
              "and again at vtune 0.2 V and 0.9 V for the tuning gain at the same band. Pushing is the carrier's change over "
              "the supply's change.", ""]
    pushing_rows = []
    for corner in corners:
        figures = run.figures("pushing", corner)
        pushing_rows.append([corner, f"{run.vdd[corner]:g}", number(figures.get("f_lo_ghz"), 6) or "no figure",
                             number(figures.get("f_hi_ghz"), 6) or "no figure", number(figures.get("mhz_per_v")) or "no figure",
                             number(figures.get("kvco_mhz_per_v")) or "no figure", number(figures.get("pushing_ratio")) or "no figure"])
    lines += table(["Corner", "vdd (V)", "Carrier at vdd - 50 mV (GHz)", "Carrier at vdd + 50 mV (GHz)", "Pushing (MHz/V)",
                    "Tuning gain (MHz/V)", "Pushing over tuning gain"], pushing_rows)
    lines += [""]

    # power
    lines += ["## Power", "",
              "Power is given at the typical corner, where the specification sets it, from the start-up benches' last 20 ns. "
              "The total is vdd times the supply current and the 50 uA reference. The core is the mean current of the two "
              "drain spirals times vdd. The benches do not split the rest, so the bias and the buffer are given together.", ""]
    power_rows = []
    for mode in MODES:
        figures = run.figures(f"startup_{mode}", "typical")
        vdd = run.vdd["typical"]
        if not all(name in figures for name in ("power_mw", "supply_ma", "core_ma")):
            power_rows.append([mode, f"{vdd:g}"] + ["no figure"] * 5)
            continue
        core = figures["core_ma"] * vdd
        power_rows.append([mode, f"{vdd:g}", number(figures["supply_ma"]), number(figures["core_ma"]), number(core),
                           number(figures["power_mw"] - core), number(figures["power_mw"])])
    lines += table(["Mode", "vdd (V)", "Supply current (mA)", "Core current (mA)", "Core (mW)", "Bias and buffer (mW)",
                    "Total (mW)"], power_rows)
    lines += [""]

    # phase noise and figure of merit
    lines += ["## Phase noise and figure of merit", ""]
    model_records = {mode: {} for mode in MODES}
    if run.model_run():
        for mode in MODES:
            for corner in corners:
                record = read_model(run, corner, mode)
                if record is not None:
                    model_records[mode][corner] = record
    if not run.model_run():
        model_rows = [row["name"] for row in run.rows if row["figure"].startswith("model.")]
        lines += ["The phase-noise model was not in the run, so no phase noise, no phase-noise plot and no figure of merit "
                  f"is given. The rows {words(model_rows)} are marked not run above.", ""]
        for mode in MODES:
            (plots / f"phase_noise_{mode}.png").unlink(missing_ok=True)
    else:
        model_rows = []
        for mode in MODES:
            for corner in corners:
                record = model_records[mode].get(corner)
                if record is None:
                    model_rows.append([mode, corner] + ["no figure"] * 6)
                    continue
                figures = record["figures"]
                model_rows.append([mode, corner] + [number(figures.get(name)) for name in
                                   ("pn_dbc", "f_model_ghz", "amplitude_model_v", "amplitude_transient_v", "amp_err_pct", "tank_q")])
        label = next((record.get("label") for mode in MODES for record in model_records[mode].values()), "model estimate")
        lines += [f"The phase noise comes from the model, labelled \"{label}\". ngspice has no periodic noise analysis and "
                  "its devices are silent in transient, so the figure is an estimate and not a simulated phase noise.", ""]
        lines += table(["Mode", "Corner", "Phase noise at 1 MHz (dBc/Hz)", "Model carrier (GHz)", "Model amplitude (V)",
                        "Transient amplitude (V)", "Amplitude error (%)", "Tank Q"], model_rows)
        lines += ["", "Slow noise sets the figure at 1 MHz. The core current's noise moves the carrier through the local "
                  "current pushing, the pair's gate bias through the gate-bias gain, and the control line's noise through the "
                  "tuning gain. The model bench reads each gain for each mode from four transients at band 4, read over the "
                  "same last 20 ns: a base run at vtune 0.55 V, one at 0.6 V, one with about 3% more core current drawn from "
                  "the centre tap, and one with the gates' mean about 20 mV lower. Each noise is taken from .noise with the "
                  "centre tap, and the gates where they are not the output, held at their means in the base run. A gain is "
                  "negative where the carrier falls as its input rises, and each stands beside the term that it carries. The "
                  "core current's noise is its density at 1 MHz.", ""]
        lines += table(["Mode", "Corner", "Core current (mA)", "Core current noise (pA/rtHz)", "Current pushing (MHz/mA)",
                        "Core current term (dBc/Hz)", "Gate-bias gain (MHz/V)", "Gate-bias term (dBc/Hz)",
                        "Tuning gain (MHz/V)", "Control line term (dBc/Hz)"], slow_gain_rows(model_records, corners))
        lines += [""]
        for mode in MODES:
            if model_records[mode]:
                plot_phase_noise(model_records[mode], mode, plots / f"phase_noise_{mode}.png")
                lines += [f"![Phase noise in {mode}]({link(f'phase_noise_{mode}.png')})", ""]
            else:
                (plots / f"phase_noise_{mode}.png").unlink(missing_ok=True)
                lines += [f"The model wrote no record for {mode}, so its phase noise is not drawn.", ""]
    lines += ["The figure of merit follows eq. 52 of the reference \"67 GHz three-spiral transformer CMOS oscillator\" "
              "(Section 5, Experimental results), FOM = PN - 20 log10(f0 / df) + 10 log10(P / 1 mW), with PN the model's phase "
              "noise at df = 1 MHz. f0 is the carrier of the start-up bench at band 4 and vtune 0.55 V, and P is the core power "
              "of the same run (the drain spirals' current times vdd), as the reference takes the core's supply times its "
              "current. The bias and buffer power is left out.", ""]
    lines += table(["Mode", "Corner", "f0 (GHz)", "Core power (mW)", "PN at 1 MHz (dBc/Hz)", "FOM (dBc/Hz)"],
                   [[row["mode"], row["corner"], number(row["carrier"], 5) or "no figure", number(row["power"]) or "no figure",
                     number(row["pn"]) or ("not run" if not run.model_run() else "no figure"),
                     f"{row['fom']:.1f}" if row["fom"] is not None else ("not run" if not run.model_run() else "no figure")]
                    for row in merit_rows(run)])
    lines += [""]

    # layout
    area, origin = layout_area(run)
    lines += ["## Layout", "",
              f"The drawn core ({CORE}) contains the pair, the varactors, the bank and its switches and the bias devices, "
              f"drawn symmetric about the differential axis. It covers {area}, {origin}."]
    if run.core_report:
        drc, drc_text = check_items(run.core_report, "drc")
        lvs, lvs_text = check_items(run.core_report, "lvs")
        pex, pex_text = check_items(run.core_report, "pex")
        lines += [f"In the same run its DRC check gave {drc} ({drc_text}), LVS gave {lvs} ({lvs_text}) and the extraction "
                  f"gave {pex} ({pex_text}). signoff's verdict on the core was {run.core_report.get('verdict', 'not given')}."]
    else:
        lines += [f"The run has no report of {CORE}, so its DRC and LVS results are not given."]
    lines += [""]
    layout_plot = plots / "lavco_core_layout.png"
    if layout_plot.is_file():
        lines += [f"![Layout of {CORE}]({link('lavco_core_layout.png')})", "",
                  "The layout plot is drawn by `make layout` from the GDS of its own build, not by this run.", ""]
    else:
        lines += ["The layout plot is drawn by `make layout` and is not in this tree.", ""]

    # the run
    lines += ["## The run", "",
              f"The figures come from the signoff run of commit {identity['commit']} on {identity['date']} ({tree(identity)}). "
              f"signoff {run.report.get('version', '')} hashed {len(run.checked)} input files of the run, and each of them "
              "matches the file in this tree (build products in the build folder beside the run). Figures are taken from the "
              "run's spec/values.csv and, for the band table, pushing, power and figure of merit, from the benches' post logs. "
              "Plots are drawn from its waveform files with lavco.measure.", ""]
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m lavco.datasheet")
    parser.add_argument("--run", default="build/signoff", help="the signoff output folder of a finished run")
    parser.add_argument("--run-id", help="commit, date and dirty of the run (default: RUN/run.txt)")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--plots", default="doc/plots")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--pending", default=PENDING)
    options = parser.parse_args(arguments)
    out = Path(options.out)
    try:
        run = Run(options.run, options.run_id or Path(options.run) / "run.txt", options.config, options.pending)
        text = render(run, out, Path(options.plots))
    except (DatasheetError, measure.MeasureError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"datasheet: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
