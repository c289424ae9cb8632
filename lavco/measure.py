import argparse
import os
import sys
from pathlib import Path

import numpy as np

NS = 1e-9
WINDOW = 20 * NS
MINIMUM_AMPLITUDE = 0.150
SETTLE_LIMIT = 0.01
SAMPLES_PER_PERIOD = 100
MINIMUM_CYCLES = 8

STARTUP_COLUMNS = ["v(dp)", "v(dn)", "v(outp)", "v(outn)", "v(d1p)", "v(d1n)", "i(vsupply)", "v(iref)"]
TUNE_COLUMNS = ["v(dp)", "v(dn)"]
PUSHING_COLUMNS = ["v(dp)", "v(dn)"]
TUNE_FILES = {("ln", "lo"): "tune_ln_lo.txt", ("ln", "hi"): "tune_ln_hi.txt",
              ("lp", "lo"): "tune_lp_lo.txt", ("lp", "hi"): "tune_lp_hi.txt"}
BANDS = 8


class MeasureError(Exception):
    pass


# waveform files

def read_waveforms(path, count):
    """Time and `count` vectors from an ngspice wrdata file, with or without wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if lines and not _numeric(lines[0]):
        lines = lines[1:]
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no waveform")
    try:
        table = np.array(lines, dtype=float)
    except ValueError:
        raise MeasureError(f"{path} has a garbled or ragged row") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")

    if table.shape[1] == 2 * count:
        times = table[:, 0::2]
        if np.max(np.abs(times - times[:, :1])) > 1e-15:
            raise MeasureError(f"{path} has time columns that disagree")
        time, vectors = times[:, 0], table[:, 1::2].T
    elif table.shape[1] == count + 1:
        time, vectors = table[:, 0], table[:, 1:].T
    else:
        raise MeasureError(f"{path} has {table.shape[1]} columns, expected {2 * count} (time before each of {count} vectors)")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path} has time running backwards")
    keep = np.concatenate([[True], np.diff(time) > 0])
    return time[keep], vectors[:, keep]


def _numeric(words):
    try:
        [float(word) for word in words]
    except ValueError:
        return False
    return True


# signal maths

def crossings(time, signal, level=0.0, rising=True):
    """Times at which the signal passes the level upwards (or downwards), by linear interpolation."""
    above = signal >= level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    before, after = signal[index] - level, signal[index + 1] - level
    return time[index] + (time[index + 1] - time[index]) * before / (before - after)


def frequency(time, signal, start, stop):
    """Frequency from the rising crossings of the signal through its own mean within [start, stop]."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 4:
        return None
    level = time_mean(time[inside], signal[inside])
    edges = crossings(time[inside], signal[inside], level)
    if len(edges) < MINIMUM_CYCLES + 1:
        return None
    return (len(edges) - 1) / (edges[-1] - edges[0])


def time_mean(time, signal):
    area = np.sum((signal[1:] + signal[:-1]) * np.diff(time)) / 2
    return area / (time[-1] - time[0])


def envelope(time, signal, period):
    """Sliding peak-to-peak over one period, on a uniform grid, placed at the centre of its window."""
    step = period / SAMPLES_PER_PERIOD
    grid = np.arange(time[0], time[-1], step)
    values = np.interp(grid, time, signal)
    width = SAMPLES_PER_PERIOD + 1
    if len(values) < width:
        raise MeasureError("the record is shorter than one carrier period")
    windows = np.lib.stride_tricks.sliding_window_view(values, width)
    return grid[width - 1:] - period / 2, windows.max(axis=1) - windows.min(axis=1)


def window_mean(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"no samples between {start / NS:g} and {stop / NS:g} ns")
    return float(np.mean(values[inside]))


def final_amplitude(time, amplitude, end):
    """Mean over the last 20 ns, and its relative change between the last two 10 ns windows."""
    half = WINDOW / 2
    earlier = window_mean(time, amplitude, end - WINDOW, end - half)
    later = window_mean(time, amplitude, end - half, end)
    final = window_mean(time, amplitude, end - WINDOW, end)
    change = abs(later - earlier) / later if later > 0 else np.inf
    return final, change


def rise_time(time, amplitude, final, enable, fraction=0.9):
    """Time from enable to the last upward crossing of fraction * final by the envelope, or None."""
    after = time >= enable
    edges = crossings(time[after], amplitude[after], fraction * final)
    if len(edges) == 0:
        return None
    return edges[-1] - enable


def side_amplitude(pp_differential):
    """Per-side peak amplitude: half the differential peak-to-peak is the differential peak, and each side carries half."""
    return pp_differential / 4


def worst_low(values):
    """The lowest band's worst bottom edge is the highest one."""
    return max(values)


def worst_high(values):
    """The highest band's worst top edge is the lowest one."""
    return min(values)


def worst_overlap(values):
    return min(values)


# oscillation checks

class Oscillation:
    """Carrier of a differential signal in a window ending at `end`, and its per-side envelope from `start` on.

    reason is empty when the carrier counts: alive, above the minimum amplitude and, with settle, settled.
    """

    def __init__(self, time, differential, end, window=WINDOW, settle=True, start=None):
        self.frequency = frequency(time, differential, end - window, end)
        self.amplitude = self.change = self.time = self.envelope = None
        if self.frequency is None:
            self.reason = "no carrier in the last window"
            return
        self.period = 1 / self.frequency
        first = end - window - 2 * self.period if start is None else start
        inside = (time >= first) & (time <= end)
        self.time, pp = envelope(time[inside], differential[inside], self.period)
        self.envelope = side_amplitude(pp)
        if settle:
            self.amplitude, self.change = final_amplitude(self.time, self.envelope, end)
        else:
            self.amplitude = window_mean(self.time, self.envelope, end - window, end)

        if self.amplitude < MINIMUM_AMPLITUDE:
            self.reason = f"amplitude {self.amplitude * 1e3:.1f} mV per side is under {MINIMUM_AMPLITUDE * 1e3:.0f} mV"
        elif settle and self.change >= SETTLE_LIMIT:
            self.reason = f"amplitude changes {self.change * 100:.2f}% between the last two 10 ns windows"
        else:
            self.reason = ""

    @property
    def valid(self):
        return not self.reason


# benches

def measure_startup(folder, vdd, enable, iref):
    time, (dp, dn, outp, outn, d1p, d1n, supply, iref_pin) = read_waveforms(Path(folder) / "startup.txt", len(STARTUP_COLUMNS))
    end = time[-1]
    if end - enable < 2 * WINDOW:
        raise MeasureError(f"the record ends {(end - enable) / NS:g} ns after enable, too short for its windows")
    figures, notes = {}, []

    last = time >= end - WINDOW
    current = -time_mean(time[last], supply[last])
    if current <= 0:
        raise MeasureError("the supply column must be i() of the vdd source, which is negative while it delivers")
    figures["power_mw"] = vdd * (current + iref) * 1e3
    figures["supply_ma"] = current * 1e3
    figures["iref_v"] = float(np.max(iref_pin[last]))

    carrier = Oscillation(time, dp - dn, end, start=time[0])
    if not carrier.valid:
        notes.append(f"startup: {carrier.reason}, so t90, vpp, f and the division ratio are not given")
        return figures, notes

    figures["amplitude_mv"] = carrier.amplitude * 1e3
    figures["settle_pct"] = carrier.change * 100
    t90 = rise_time(carrier.time, carrier.envelope, carrier.amplitude, enable)
    if t90 is None:
        notes.append("startup: the envelope never rises through 90% of its final value after enable")
    else:
        figures["t90_ns"] = t90 / NS
    figures["f_ghz"] = carrier.frequency / 1e9

    output_time, output_pp = envelope(time, outp - outn, carrier.period)
    figures["vpp_mv"] = window_mean(output_time, output_pp, end - WINDOW, end) * 1e3

    divided = frequency(time, d1p - d1n, end - WINDOW, end)
    if divided is None:
        notes.append("startup: no divided output in the last window")
    else:
        figures["div_ratio"] = carrier.frequency / divided
    return figures, notes


def band_frequencies(time, differential, first_step, slot, bands=BANDS):
    """Carrier in the last half of each band's slot, band k from first_step + k * slot, or None where it is not alive."""
    if time[-1] < first_step + bands * slot - 1e-12:
        raise MeasureError(f"the record ends at {time[-1] / NS:g} ns, before the last band's slot ends")
    found = []
    for band in range(bands):
        end = first_step + (band + 1) * slot
        carrier = Oscillation(time, differential, end, window=slot / 2, settle=False)
        found.append(carrier.frequency if carrier.valid else None)
    return found


def tune_figures(low, high):
    """Band edges of one mode from the carrier at both vtune ends. Which end is lower is read from the data."""
    bottoms = [min(a, b) for a, b in zip(low, high)]
    tops = [max(a, b) for a, b in zip(low, high)]
    figures = {"f_low": bottoms[0], "f_high": tops[-1]}
    centres = [(a + b) / 2 for a, b in zip(bottoms, tops)]
    if all(b > a for a, b in zip(centres, centres[1:])):
        figures["overlap"] = min(tops[k] - bottoms[k + 1] for k in range(len(tops) - 1))
    return figures


def measure_tune(folder, first_step, slot):
    figures, notes, per_mode = {}, [], {}
    for mode in ("ln", "lp"):
        edges = {}
        for end in ("lo", "hi"):
            time, (dp, dn) = read_waveforms(Path(folder) / TUNE_FILES[mode, end], len(TUNE_COLUMNS))
            edges[end] = band_frequencies(time, dp - dn, first_step, slot)
            for band, value in enumerate(edges[end]):
                if value is None:
                    notes.append(f"tune: {mode} band {band} at vtune {end} has no carrier above 150 mV per side")
                else:
                    figures[f"f_{mode}_{end}_band{band}_ghz"] = value / 1e9
        if any(value is None for end in edges for value in edges[end]):
            continue
        mode_figures = tune_figures(edges["lo"], edges["hi"])
        if "overlap" not in mode_figures:
            notes.append(f"tune: {mode} bands do not rise with the band code, so its overlap is not given")
        per_mode[mode] = mode_figures
        figures[f"f_low_{mode}_ghz"] = mode_figures["f_low"] / 1e9
        figures[f"f_high_{mode}_ghz"] = mode_figures["f_high"] / 1e9
        if "overlap" in mode_figures:
            figures[f"overlap_{mode}_mhz"] = mode_figures["overlap"] / 1e6

    if len(per_mode) == 2:
        figures["f_low_ghz"] = worst_low([m["f_low"] for m in per_mode.values()]) / 1e9
        figures["f_high_ghz"] = worst_high([m["f_high"] for m in per_mode.values()]) / 1e9
        if all("overlap" in m for m in per_mode.values()):
            figures["overlap_mhz"] = worst_overlap([m["overlap"] for m in per_mode.values()]) / 1e6
    return figures, notes


def measure_pushing(folder, step):
    found, notes = {}, []
    for end in ("lo", "hi"):
        time, (dp, dn) = read_waveforms(Path(folder) / f"pushing_{end}.txt", len(PUSHING_COLUMNS))
        carrier = Oscillation(time, dp - dn, time[-1])
        if not carrier.valid:
            notes.append(f"pushing: {end} supply, {carrier.reason}")
            continue
        found[end] = carrier.frequency
    figures = {f"f_{end}_ghz": value / 1e9 for end, value in found.items()}
    if len(found) == 2:
        figures["mhz_per_v"] = abs(found["hi"] - found["lo"]) / (2 * step) / 1e6
    return figures, notes


# command line

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m lavco.measure")
    parser.add_argument("bench", choices=["startup", "tune", "pushing"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=_float(os.environ.get("SIGNOFF_VDD")))
    parser.add_argument("--enable-ns", type=float, default=5.0)
    parser.add_argument("--iref-ua", type=float, default=50.0)
    parser.add_argument("--first-step-ns", type=float, default=70.0)
    parser.add_argument("--slot-ns", type=float, default=30.0)
    parser.add_argument("--step-mv", type=float, default=50.0)
    options = parser.parse_args(arguments)

    try:
        if not options.folder:
            raise MeasureError("no run folder: set SIGNOFF_DIR or give --folder")
        if options.bench == "startup":
            if options.vdd is None:
                raise MeasureError("no supply voltage: set SIGNOFF_VDD or give --vdd")
            figures, notes = measure_startup(options.folder, options.vdd, options.enable_ns * NS, options.iref_ua * 1e-6)
        elif options.bench == "tune":
            figures, notes = measure_tune(options.folder, options.first_step_ns * NS, options.slot_ns * NS)
        else:
            figures, notes = measure_pushing(options.folder, options.step_mv * 1e-3)
    except MeasureError as error:
        print(f"measure {options.bench}: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"note: {note}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def _float(text):
    return float(text) if text else None


if __name__ == "__main__":
    sys.exit(main())
