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

TAIL_WINDOW = 1 * NS
FLOOR_WINDOW = 2 * NS

STARTUP_COLUMNS = ["v(dp)", "v(dn)", "v(outp)", "v(outn)", "v(d1p)", "v(d1n)", "i(vsupply)", "v(iref)",
                   "i(ld1)", "i(ld2)", "v(sp)", "v(sn)"]
TUNE_COLUMNS = ["v(dp)", "v(dn)", "v(sp)", "v(sn)", "v(outp)", "v(outn)", "i(vsupply)"]
PUSHING_COLUMNS = ["v(dp)", "v(dn)"]
MODE_CHANGE_COLUMNS = ["v(dp)", "v(dn)", "v(outp)", "v(outn)", "i(vsupply)"]
TUNE_FILES = {("ln", "lo"): "tune_ln_lo.txt", ("ln", "hi"): "tune_ln_hi.txt",
              ("lp", "lo"): "tune_lp_lo.txt", ("lp", "hi"): "tune_lp_hi.txt"}
PUSHING_FILES = {"lo": "pushing_lo.txt", "hi": "pushing_hi.txt",
                 "vtune_lo": "pushing_vtune_lo.txt", "vtune_hi": "pushing_vtune_hi.txt"}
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


def trailing_mean(time, signal, width):
    """Mean over the `width` before each sample, from the first sample with a whole window behind it."""
    area = np.concatenate([[0.0], np.cumsum((signal[1:] + signal[:-1]) * np.diff(time) / 2)])
    keep = time >= time[0] + width * (1 - 1e-9)
    if not np.any(keep):
        raise MeasureError(f"the record is shorter than the {width / NS:g} ns averaging window")
    return time[keep], (area[keep] - np.interp(time[keep] - width, time, area)) / width


def first_reach(time, signal, level, start):
    """Time from start until the signal first reaches the level (0 when it is there at start), or None."""
    after = time >= start
    if not np.any(after):
        return None
    if signal[after][0] >= level:
        return 0.0
    edges = crossings(time[after], signal[after], level)
    return edges[0] - start if len(edges) else None


def tail_delay(time, current, final, enable, fraction=0.9):
    """Enable to the core current, averaged over the last 1 ns, first reaching fraction * final."""
    smooth_time, smooth = trailing_mean(time, current, TAIL_WINDOW)
    return first_reach(smooth_time, smooth, fraction * final, enable)


def supply_current(time, supply, start, stop):
    """Mean current that the vdd source delivers between start and stop."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no supply samples between {start / NS:g} and {stop / NS:g} ns")
    current = -time_mean(time[inside], supply[inside])
    if current <= 0:
        raise MeasureError("the supply column must be i() of the vdd source, which is negative while it delivers")
    return current


def core_current(time, drain1, drain2, supply, start, stop):
    """Mean of the two drain spirals' currents, which must flow from vdd into the drains and stay under the supply current."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no coil samples between {start / NS:g} and {stop / NS:g} ns")
    core = time_mean(time[inside], drain1[inside] + drain2[inside])
    if not 0 < core < supply:
        raise MeasureError(f"the drain spirals carry {core * 1e3:.4g} mA against {supply * 1e3:.4g} mA from the supply, "
                           "so the coil columns are not i() of ld1 and ld2 from vdd towards the drains")
    return core


def lowest_of_pair(time, first, second, start, stop):
    """The lower of two sides' lowest values between start and stop."""
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"no pair samples between {start / NS:g} and {stop / NS:g} ns")
    return float(min(np.min(first[inside]), np.min(second[inside])))


def smallest_vds(time, dp, sp, dn, sn, start, stop):
    """The pair's smallest drain-to-source voltage between start and stop."""
    return lowest_of_pair(time, dp - sp, dn - sn, start, stop)


def lowest_source(time, sp, sn, start, stop):
    """The pair's lowest source level between start and stop, negative below ground."""
    return lowest_of_pair(time, sp, sn, start, stop)


def smallest_after(time, values, start):
    inside = time >= start
    if not np.any(inside):
        raise MeasureError(f"no samples after {start / NS:g} ns")
    return float(np.min(values[inside]))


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


def smallest_gain(values):
    """The band with the least tuning gain limits the loop; a band that tunes backwards is the worst of all."""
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
    path = Path(folder) / "startup.txt"
    time, (dp, dn, outp, outn, d1p, d1n, supply, iref_pin, drain1, drain2, sp, sn) = read_waveforms(path, len(STARTUP_COLUMNS))
    end = time[-1]
    if end - enable < 2 * WINDOW:
        raise MeasureError(f"the record ends {(end - enable) / NS:g} ns after enable, too short for its windows")
    figures, notes = {}, []

    current = supply_current(time, supply, end - WINDOW, end)
    figures["power_mw"] = vdd * (current + iref) * 1e3
    figures["supply_ma"] = current * 1e3
    last = time >= end - WINDOW
    figures["iref_v"] = float(np.max(iref_pin[last]))
    core = core_current(time, drain1, drain2, current, end - WINDOW, end)
    figures["core_ma"] = core * 1e3
    figures["vds_min_v"] = smallest_vds(time, dp, sp, dn, sn, end - WINDOW, end)
    figures["source_min_v"] = lowest_source(time, sp, sn, end - WINDOW, end)

    # the core current, not the supply's, because the buffer's share grows with the carrier
    delay = tail_delay(time, drain1 + drain2, core, enable)
    if delay is None:
        notes.append("startup: the core current never reaches 90% of its final mean after enable")
    else:
        figures["tail_delay_ns"] = delay / NS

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
    figures["vpp_mv"] = buffer_swing(time, outp - outn, carrier.period, end) * 1e3

    divided = frequency(time, d1p - d1n, end - WINDOW, end)
    if divided is None:
        notes.append("startup: no divided output in the last window")
    else:
        figures["div_ratio"] = carrier.frequency / divided
    return figures, notes


def buffer_swing(time, buffer, period, end):
    """Mean differential peak-to-peak of the buffer output over the 20 ns before end."""
    inside = (time >= end - WINDOW - 2 * period) & (time <= end)
    output_time, output_pp = envelope(time[inside], buffer[inside], period)
    return window_mean(output_time, output_pp, end - WINDOW, end)


def band_carriers(time, differential, first_step, slot, bands=BANDS):
    """Carrier in the last half of each band's slot, band k from first_step + k * slot."""
    if time[-1] < first_step + bands * slot - 1e-12:
        raise MeasureError(f"the record ends at {time[-1] / NS:g} ns, before the last band's slot ends")
    return [Oscillation(time, differential, first_step + (band + 1) * slot, window=slot / 2, settle=False)
            for band in range(bands)]


def tune_figures(low, high):
    """Band edges of one mode from the carrier at both vtune ends. Which end is lower is read from the data."""
    bottoms = [min(a, b) for a, b in zip(low, high)]
    tops = [max(a, b) for a, b in zip(low, high)]
    figures = {"f_low": bottoms[0], "f_high": tops[-1]}
    centres = [(a + b) / 2 for a, b in zip(bottoms, tops)]
    if all(b > a for a, b in zip(centres, centres[1:])):
        figures["overlap"] = min(tops[k] - bottoms[k + 1] for k in range(len(tops) - 1))
    return figures


def measure_tune(folder, first_step, slot, vdd, enable, iref, vtune_span):
    figures, notes, per_mode = {}, [], {}
    for mode in ("ln", "lp"):
        edges, amplitudes, depths, sources, dead = {}, [], [], [], []
        for end in ("lo", "hi"):
            time, (dp, dn, sp, sn, outp, outn, supply) = read_waveforms(Path(folder) / TUNE_FILES[mode, end], len(TUNE_COLUMNS))
            carriers = band_carriers(time, dp - dn, first_step, slot)
            edges[end] = [carrier.frequency if carrier.valid else None for carrier in carriers]
            for band, carrier in enumerate(carriers):
                stop = first_step + (band + 1) * slot
                depths.append(smallest_vds(time, dp, sp, dn, sn, stop - slot / 2, stop))
                sources.append(lowest_source(time, sp, sn, stop - slot / 2, stop))
                if carrier.valid:
                    figures[f"f_{mode}_{end}_band{band}_ghz"] = carrier.frequency / 1e9
                    amplitudes.append(carrier.amplitude)
                else:
                    dead.append(f"band {band} at vtune {end}")
                    notes.append(f"tune: {mode} band {band} at vtune {end} has no carrier above 150 mV per side ({carrier.reason})")

            # band 0 runs from enable, so its end is a start-up at the lowest tank resistance
            if end == "lo":
                band_end = first_step + slot
                carrier = Oscillation(time, dp - dn, band_end, start=time[0])
                if not carrier.valid:
                    notes.append(f"tune: {mode} band 0 at vtune lo, {carrier.reason}, so t90 and vpp are not given")
                else:
                    t90 = rise_time(carrier.time, carrier.envelope, carrier.amplitude, enable)
                    if t90 is None:
                        notes.append(f"tune: {mode} band 0 envelope never rises through 90% of its final value")
                    else:
                        figures[f"t90_{mode}_ns"] = t90 / NS
                    figures[f"vpp_{mode}_mv"] = buffer_swing(time, outp - outn, carrier.period, band_end) * 1e3

            # band 7 at the top of vtune swings most
            else:
                band_end = first_step + BANDS * slot
                current = supply_current(time, supply, band_end - slot / 2, band_end)
                figures[f"power_{mode}_mw"] = vdd * (current + iref) * 1e3

        if dead:
            notes.append(f"tune: carrier_min_{mode}_mv is not given, because {', '.join(dead)} has no carrier above 150 mV per side")
        else:
            figures[f"carrier_min_{mode}_mv"] = min(amplitudes) * 1e3
        if amplitudes:
            figures[f"carrier_max_{mode}_mv"] = max(amplitudes) * 1e3
        figures[f"vds_min_{mode}_v"] = min(depths)
        figures[f"source_min_{mode}_v"] = min(sources)

        if mode == "ln":
            gains = {band: (high - low) / vtune_span for band, (low, high) in enumerate(zip(edges["lo"], edges["hi"]))
                     if low is not None and high is not None}
            for band, gain in gains.items():
                figures[f"kvco_ln_band{band}_mhz_per_v"] = gain / 1e6
            if len(gains) == BANDS:
                figures["kvco_ln_mhz_per_v"] = smallest_gain(list(gains.values())) / 1e6
            else:
                notes.append("tune: kvco_ln_mhz_per_v is not given, because some ln bands have no carrier at one vtune end")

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


def measure_pushing(folder, step, vtune_span):
    found, notes = {}, []
    for run, name in PUSHING_FILES.items():
        time, (dp, dn) = read_waveforms(Path(folder) / name, len(PUSHING_COLUMNS))
        carrier = Oscillation(time, dp - dn, time[-1])
        if not carrier.valid:
            notes.append(f"pushing: {run.replace('_', ' ')} run, {carrier.reason}")
            continue
        found[run] = carrier.frequency
    figures = {f"f_{run}_ghz": value / 1e9 for run, value in found.items()}
    if "lo" in found and "hi" in found:
        figures["mhz_per_v"] = abs(found["hi"] - found["lo"]) / (2 * step) / 1e6
    if "vtune_lo" in found and "vtune_hi" in found:
        figures["kvco_mhz_per_v"] = (found["vtune_hi"] - found["vtune_lo"]) / vtune_span / 1e6
        if figures["kvco_mhz_per_v"] <= 0:
            notes.append("pushing: the carrier does not rise with vtune, so pushing_ratio is not given")
        elif "mhz_per_v" in figures:
            figures["pushing_ratio"] = figures["mhz_per_v"] / figures["kvco_mhz_per_v"]
    return figures, notes


def measure_mode_change(folder, enable, to_ln, to_lp):
    time, (dp, dn, outp, outn, supply) = read_waveforms(Path(folder) / "mode_change.txt", len(MODE_CHANGE_COLUMNS))
    end = time[-1]
    if min(to_ln - enable, to_lp - to_ln, end - to_lp) < 2 * WINDOW:
        raise MeasureError(f"enable at {enable / NS:g} ns, the mode changes at {to_ln / NS:g} and {to_lp / NS:g} ns "
                           f"and the end at {end / NS:g} ns leave a stage shorter than 40 ns")
    figures, notes, carriers = {}, [], {}
    differential = dp - dn

    # lp from enable, ln, then lp again
    for stage, start, stop in (("lp", time[0], to_ln), ("ln", to_ln, to_lp), ("lp_return", to_lp, end)):
        figures[f"supply_{stage}_ma"] = supply_current(time, supply, stop - WINDOW, stop) * 1e3
        carrier = Oscillation(time, differential, stop, start=start)
        if carrier.valid:
            figures[f"{stage}_mv"] = carrier.amplitude * 1e3
            carriers[stage] = carrier
        else:
            notes.append(f"mode_change: {stage.replace('_', ' ')} before {stop / NS:g} ns, {carrier.reason}")
    if len(carriers) < 3:
        notes.append("mode_change: floor_ratio and vpp_min_mv need a settled carrier in all three stages, so they are not given")
        return figures, notes

    # the longest period keeps every sliding window over a whole cycle
    period = max(carrier.period for carrier in carriers.values())
    settled = to_ln - WINDOW
    inside = time >= settled - FLOOR_WINDOW - 2 * period
    envelope_time, pp = envelope(time[inside], differential[inside], period)
    smooth_time, smooth = trailing_mean(envelope_time, side_amplitude(pp), FLOOR_WINDOW)
    figures["floor_ratio"] = smallest_after(smooth_time, smooth, settled + FLOOR_WINDOW) / carriers["lp"].amplitude
    output_time, output_pp = envelope(time[inside], (outp - outn)[inside], period)
    figures["vpp_min_mv"] = smallest_after(output_time, output_pp, settled) * 1e3
    return figures, notes


# command line

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m lavco.measure")
    parser.add_argument("bench", choices=["startup", "tune", "pushing", "mode_change"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=_float(os.environ.get("SIGNOFF_VDD")))
    parser.add_argument("--enable-ns", type=float, default=5.0)
    parser.add_argument("--iref-ua", type=float, default=50.0)
    parser.add_argument("--first-step-ns", type=float, default=140.0)
    parser.add_argument("--slot-ns", type=float, default=40.0)
    parser.add_argument("--step-mv", type=float, default=50.0)
    parser.add_argument("--vtune-low", type=float, default=0.2)
    parser.add_argument("--vtune-high", type=float, default=0.9)
    parser.add_argument("--to-ln-ns", type=float, default=180.0)
    parser.add_argument("--to-lp-ns", type=float, default=280.0)
    options = parser.parse_args(arguments)

    try:
        if not options.folder:
            raise MeasureError("no run folder: set SIGNOFF_DIR or give --folder")
        if options.bench in ("startup", "tune") and options.vdd is None:
            raise MeasureError("no supply voltage: set SIGNOFF_VDD or give --vdd")
        if options.vtune_high <= options.vtune_low:
            raise MeasureError("--vtune-high must be above --vtune-low")
        span = options.vtune_high - options.vtune_low
        if options.bench == "startup":
            figures, notes = measure_startup(options.folder, options.vdd, options.enable_ns * NS, options.iref_ua * 1e-6)
        elif options.bench == "tune":
            figures, notes = measure_tune(options.folder, options.first_step_ns * NS, options.slot_ns * NS, options.vdd,
                                          options.enable_ns * NS, options.iref_ua * 1e-6, span)
        elif options.bench == "pushing":
            figures, notes = measure_pushing(options.folder, options.step_mv * 1e-3, span)
        else:
            figures, notes = measure_mode_change(options.folder, options.enable_ns * NS, options.to_ln_ns * NS,
                                                 options.to_lp_ns * NS)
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
