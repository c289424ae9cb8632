import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from lavco import model  # noqa: E402
from lavco.measure import WINDOW, Oscillation, MeasureError, crossings, time_mean  # noqa: E402
from stress import (GROUND, StressError, bench_instances, band_bits, logical_lines, parse_netlist, pulse_line,  # noqa: E402
                    read_plots, run_deck, simulate, top_cell_text, walk, node_vector)

NS = 1e-9
ENABLE = 5 * NS
# slow_hot settles last, its ln amplitude still moving 0.7% between the last two 10 ns windows
STOP = 180 * NS
# a fixed 10 ps step, which reltol 1e-3 leaves unbroken, gives the three runs of a mode one time
# grid; against 5 ps it lowers the carrier by 0.2%, the amplitude by 0.1% and the tuning gain by 0.7%
MAXIMUM_STEP = 10e-12
TRANSIENT_OPTIONS = "method=trap reltol=1e-3 klu"
BAND = 4
VTUNE = 0.55
VTUNE_STEP = 0.05
# the core current is stepped by this share of its value at the operating point
CURRENT_STEP = 0.03
# the gate-bias run moves the gates' mean by about this much, with a current drawn from each gate
# that the operating point's .dc sizes from the gates' own DC resistance
GATE_STEP = 0.02
GATE_PROBE_CURRENT = 1e-7
MODES = {"ln": "{vdd}", "lp": "0"}

TANK_SWEEP = (1.6e9, 3.6e9, 401)
SLOW_SWEEP = (1e4, 1e8)
COIL_CAPACITANCE = 2.4e-12
GATE_SPAN, GATE_STEP = 2.4, 0.02
DRAIN_SPAN, DRAIN_STEP = 2.5, 0.025


class ModelBenchError(Exception):
    pass


def run(folder, name, deck):
    return read_plots(run_deck(folder, name, deck))


def plot_named(plots, start, path):
    found = [values for name, values in plots.items() if name.startswith(start)]
    if len(found) != 1:
        raise ModelBenchError(f"{path} has {len(found)} plots named {start!r}, expected one")
    return found[0]


def vector(values, name):
    if name not in values:
        raise ModelBenchError(f"the simulation saved no vector {name}")
    return values[name]


# decks

def instance_text(netlist, device):
    """Model and parameters of a kit MOS as the netlist writes it, found by its name, model and local drain."""
    name, drain = device.path.split(".")[-1], device.nodes["d"].split(".")[-1]
    found = []
    for line in logical_lines(Path(netlist).read_text(errors="replace")):
        words = line.split()
        if words[0] == name and len(words) > 5 and words[5] == device.model and words[1] == drain:
            found.append(" ".join(words[5:]))
    if len(set(found)) != 1:
        raise ModelBenchError(f"found {len(set(found))} lines for the pair device {device.path} in {netlist}, expected one")
    return found[0]


class Bench:
    def __init__(self, header, netlist, top_text, subcircuits, devices):
        self.header, self.netlist, self.top_text, self.subcircuits = header, netlist, top_text, subcircuits
        self.devices = devices
        self.pair = self.device_on("hv", "d", "xdut.dp")
        self.mirror = self.device_on("hv", "d", "xdut.dn")
        self.pair_device = instance_text(netlist, self.pair)
        self.varactors = [device for device in devices
                          if device.kind == "lv" and device.nodes["d"] == device.nodes["s"] == "vtune" != device.nodes["g"]]
        if len(self.varactors) != 2:
            raise ModelBenchError(f"found {len(self.varactors)} varactors on vtune, expected two")

    def device_on(self, kind, terminal, net):
        found = [device for device in self.devices if device.kind == kind and device.polarity == "n"
                 and device.nodes[terminal] == net and device.nodes["g"] != net and device.nodes["s"] != net]
        if len(found) != 1:
            raise ModelBenchError(f"found {len(found)} {kind} NMOS with {terminal} on {net}, expected the pair's one")
        return found[0]

    def circuit(self, enable, mode, vtune, transient=False, noise_input=None):
        lines = [f'.include "{self.header}"', f'.include "{self.netlist}"', self.top_text,
                 f"vsupply supply 0 dc {{vdd}}{' ac 1' if noise_input == 'vsupply' else ''}", "rsupply supply vdd 0.2", "vdivider divider_supply 0 {vdd}",
                 "rdivider divider_supply divider_vdd 0.2"]
        if transient:
            lines += pulse_line("en", "en", [(0, "0"), (ENABLE, "{vdd}")])
        else:
            lines += pulse_line("en", "en", [(0, "{vdd}" if enable else "0")])
        lines += pulse_line("mode", "mode", [(0, MODES[mode])])
        for bit, level in zip(("band2", "band1", "band0"), band_bits(BAND)):
            lines += pulse_line(bit, bit, [(0, level)])
        lines += [f"vvtune vtune_drive 0 dc {vtune}{' ac 1' if noise_input == 'vvtune' else ''}", "rvtune vtune_drive vtune 10k", "cvtune vtune 0 10p"]
        for pin in ("iref", "divider_iref", "load_iref"):
            lines += [f"i{pin} 0 {pin} 50u", f"r{pin} {pin} 0 1meg"]
        lines += [f"{name} {' '.join(nodes)} {cell}" for name, nodes, cell in bench_instances(self.subcircuits)]
        if transient:
            for side, level in (("p", "0.1"), ("n", "-0.1")):
                lines += [f"vkick{side} kick{side} 0 pwl(0 0 {ENABLE:.4g} 0 {ENABLE + 0.1 * NS:.4g} {level})",
                          f"rkick{side} kick{side} kick{side}_series 10k", f"ckick{side} kick{side}_series xdut.d{side} 10f"]
        return lines

    def tank(self, drive, enable=False, mode="ln"):
        """.ac with a differential current into the drains or the sources, or .noise at the drains."""
        state = f"running in {mode}" if enable else "tail off"
        lines = [f"* lavco tank, {state}, {drive}"] + self.circuit(enable, mode, VTUNE)
        plus, minus = ("xdut.sp", "xdut.sn") if drive == "source" else ("xdut.dp", "xdut.dn")
        lines.append(f"idrive {minus} {plus} dc 0 ac 1")
        sweep = f"lin {TANK_SWEEP[2]} {TANK_SWEEP[0]:.4g} {TANK_SWEEP[1]:.4g}"
        if drive == "noise":
            lines.append(f".noise v(xdut.dp,xdut.dn) idrive {sweep} 1")
        else:
            nets = ("xdut.dp", "xdut.dn", "xdut.sp", "xdut.sn", self.pair.nodes["g"], self.mirror.nodes["g"])
            lines.append(".save " + " ".join(f"v({net})" for net in nets))
            lines.append(f".ac {sweep}")
        lines.append(".end")
        return "\n".join(lines) + "\n"

    def operating_point(self, mode):
        """The core's bias with the tail on, before it oscillates, and the gates' DC resistance to a current drawn from both."""
        lines = [f"* lavco operating point, {mode}"] + self.circuit(True, mode, VTUNE)
        lines += [f"igate{index} {device.nodes['g']} 0 dc 0" for index, device in enumerate((self.pair, self.mirror))]
        step = f"0 {GATE_PROBE_CURRENT:.4g} {GATE_PROBE_CURRENT:.4g}"
        lines += [".op", f".dc igate0 {step} igate1 {step}", ".end"]
        return "\n".join(lines) + "\n"

    def running_noise(self, mode, output, running):
        """Slow .noise with the centre tap, and the pair's gates unless they are the output, held at their running means.

        At the operating point the pair carries the whole tail current, ct sits one gate-source
        voltage under vbias and the tail's switches are in triode, so they pass little of the
        segments' and their gate lines' noise. In oscillation ct rises by up to 0.4 V.
        """
        gates = (self.pair.nodes["g"], self.mirror.nodes["g"])
        lines = [f"* lavco slow noise at the running bias, {mode}, {output}"] + self.circuit(True, mode, VTUNE, noise_input="vsupply")
        lines.append(f"vhold_ct xdut.ct 0 dc {running['centre_tap']:.6g}")
        if output != "gate":
            lines += [f"vhold_gate{index} {gate} 0 dc {running['gate']:.6g}" for index, gate in enumerate(gates)]
        if output == "core":
            # the tail's noise current, which ct's capacitors and the pair pass on in oscillation, into the hold
            lines.append("hcore core 0 vhold_ct 1")
        elif output == "gate":
            lines.append(f"bgate gate 0 v=0.5*(v({gates[0]})+v({gates[1]}))")
        elif output == "control":
            varactors = [device.nodes["g"] for device in self.varactors]
            lines.append(f"bcontrol control 0 v=0.5*(v({varactors[0]})+v({varactors[1]}))-v(vtune)")
        else:
            raise ModelBenchError(f"no slow noise output {output!r}")
        lines.append(f".noise v({output}) vsupply dec 5 {SLOW_SWEEP[0]:.4g} {SLOW_SWEEP[1]:.4g} 1")
        lines.append(".end")
        return "\n".join(lines) + "\n"

    def transient(self, mode, vtune=VTUNE, drawn=0.0, gate_drawn=0.0):
        """The start-up run to a settled carrier, with an extra current drawn from the centre tap or the gates if given."""
        extra = f", {drawn * 1e6:.4g} uA drawn from the centre tap" if drawn else ""
        extra += f", {gate_drawn * 1e6:.4g} uA drawn from each gate" if gate_drawn else ""
        lines = [f"* lavco model transient, {mode}, vtune {vtune} V{extra}"] + self.circuit(True, mode, vtune, transient=True)
        if drawn:
            # the tail is off before enable, so the extra current starts with it and does not drag ct down
            lines.append(f"icore xdut.ct 0 pwl(0 0 {ENABLE:.4g} 0 {ENABLE + 1 * NS:.4g} {drawn:.6g})")
        if gate_drawn:
            lines += [f"igate{index} {device.nodes['g']} 0 dc {gate_drawn:.6g}" for index, device in enumerate((self.pair, self.mirror))]
        saved = ["v(xdut.dp)", "v(xdut.dn)", f"v({self.pair.nodes['s']})", "v(xdut.ct)", "v(vdd)",
                 f"v({self.pair.nodes['g']})", f"v({self.mirror.nodes['g']})",
                 "i(l.xdut.xcoils.ld1)", "i(l.xdut.xcoils.ld2)", "i(l.xdut.xcoils.ls1)", "i(l.xdut.xcoils.ls2)"]
        lines.append(".save " + " ".join(saved))
        lines.append(f".options {TRANSIENT_OPTIONS}")
        lines.append(f".tran 2p {STOP:.4g} 0 {MAXIMUM_STEP:.4g}")
        lines.append(".end")
        return "\n".join(lines) + "\n"


def coil_deck(header, coil_file, capacitance):
    lines = [f"* lavco_coils alone, {capacitance * 1e12:g} pF a side", f'.include "{header}"', f'.include "{coil_file}"',
             "xcoils 0 dp dn sp sn 0 lavco_coils", f"cp dp 0 {capacitance:.6g}", f"cn dn 0 {capacitance:.6g}",
             "rsp sp 0 1e12", "rsn sn 0 1e12", "idrive dn dp dc 0 ac 1", ".save v(dp) v(dn)",
             f".ac lin {TANK_SWEEP[2]} {TANK_SWEEP[0]:.4g} {TANK_SWEEP[1]:.4g}", ".end"]
    return "\n".join(lines) + "\n"


def device_deck(header, device, bias):
    """One side of the pair, as the netlist writes it, at the running core's bias: gm, noise and a .dc table."""
    lines = [f"* pair device at the operating point", f'.include "{header}"',
             f"vgate g 0 {bias['gate']:.6g}", f"vsource s 0 {bias['source']:.6g}",
             f"vdrain supply 0 {bias['drain']:.6g}", "rdrain supply d 1", "iprobe 0 d dc 0 ac 1",
             f"xm d g s 0 {device}",
             ".save all @n.xm.nsg13_hv_nmos[gm]",
             ".op", f".noise v(d) iprobe dec 5 {SLOW_SWEEP[0]:.4g} {SLOW_SWEEP[1]:.4g} 1",
             f".dc vgate {bias['source']:.6g} {bias['source'] + GATE_SPAN:.6g} {GATE_STEP:.4g} "
             f"vdrain {bias['source']:.6g} {bias['source'] + DRAIN_SPAN:.6g} {DRAIN_STEP:.4g}", ".end"]
    return "\n".join(lines) + "\n"


# noise generators

def generators(plot, path, referred=True):
    """Each generator's density in squared units per Hz, at the output or referred to the input source."""
    output = np.abs(vector(plot, "onoise_spectrum")) ** 2
    gain = np.ones_like(output)
    if referred:
        gain = np.divide(np.abs(vector(plot, "inoise_spectrum")) ** 2, output, out=np.zeros_like(output), where=output > 0)
    found = {}
    for name, values in plot.items():
        if name.startswith("onoise_") and name not in ("onoise_spectrum",):
            found[name[len("onoise_"):]] = np.abs(values) ** 2 * gain
    if not found:
        raise ModelBenchError(f"{path} holds no noise generators")
    return vector(plot, "frequency").real, found


def device_totals(found):
    """Each device's own total; ngspice lists its parts (NAME_idid, NAME_flicker, ...) beside it."""
    return {name: density for name, density in found.items()
            if not any(other.startswith(name.rstrip("#") + "_") for other in found if other != name)}


def instance_of(generator):
    """The instance path of a noise generator, without the kit's inner device and the source's suffix."""
    path = generator.split("_")[0] if generator.startswith(("r.", "v.", "i.")) else generator
    words = path.split(".")
    if words[0] in ("n", "r", "l", "c", "v", "i", "b"):
        words = words[1:]
    return ".".join(words)


def group(bench, generator):
    name = generator.lower()
    roles = {device.path: role for role, devices in (("pair", [bench.pair, bench.mirror]), ("varactor", bench.varactors))
             for device in devices}
    for path, role in roles.items():
        if name.startswith(f"n.{path}.") or name.startswith(f"{path}."):
            return role
    if ".xdut.xcoils." in f".{name}":
        return "coil loss"
    if ".xdut.xbuffer." in f".{name}":
        return "buffer"
    if ".xdut.xcore." in f".{name}":
        return "core resistors" if "_body" in name or "_end" in name or re.search(r"\.nr\w*$", name) else "core devices"
    return "bench"


def grouped(bench, frequencies, found, at=None):
    totals = {}
    for name, density in found.items():
        key = group(bench, name)
        value = density if at is None else float(np.interp(at, frequencies, density))
        totals[key] = totals.get(key, 0) + value
    return totals


# figures

def resonance_of(frequencies, impedance):
    try:
        return model.resonance(frequencies, impedance)
    except model.ModelError as error:
        raise ModelBenchError(str(error)) from None


def whole_periods_mean(time, signal, carrier, start, stop):
    """Mean of a signal from the first to the last rising crossing of the carrier within [start, stop].

    The drain spirals carry the carrier at tens of mA, so a window cut mid-period moves their
    mean by up to 18 uA, nearly a third of the lp current step.
    """
    inside = (time >= start) & (time <= stop)
    edges = crossings(time[inside], carrier[inside], time_mean(time[inside], carrier[inside]))
    if len(edges) < 2:
        raise ModelBenchError(f"the carrier has no whole period between {start / NS:g} and {stop / NS:g} ns")
    area = np.concatenate([[0.0], np.cumsum((signal[1:] + signal[:-1]) * np.diff(time) / 2)])
    return float((np.interp(edges[-1], time, area) - np.interp(edges[0], time, area)) / (edges[-1] - edges[0]))


def transient_figures(vectors, name):
    """Carrier, amplitude and core current of a model transient, all read in its last window."""
    time = vectors["time"]
    if time[-1] < STOP * (1 - 1e-6):
        raise ModelBenchError(f"{name} ends at {time[-1] / NS:.4g} ns, before the {STOP / NS:g} ns of its window")
    differential = node_vector(vectors, "xdut.dp") - node_vector(vectors, "xdut.dn")
    carrier = Oscillation(time, differential, STOP)
    if not carrier.valid:
        raise ModelBenchError(f"{name} has no settled carrier: {carrier.reason}")
    drains = vector(vectors, "i(l.xdut.xcoils.ld1)") + vector(vectors, "i(l.xdut.xcoils.ld2)")
    current = whole_periods_mean(time, drains, differential, STOP - WINDOW, STOP)
    return {"amplitude": carrier.amplitude, "frequency": carrier.frequency, "current": current}


def running_bias(vectors, name, gates):
    """The centre tap's and the pair's gates' means over whole periods of the last window, as .noise holds them."""
    figures = transient_figures(vectors, name)
    time = vectors["time"]
    differential = node_vector(vectors, "xdut.dp") - node_vector(vectors, "xdut.dn")
    gate = 0.5 * (node_vector(vectors, gates[0]) + node_vector(vectors, gates[1]))
    return {**figures, "centre_tap": whole_periods_mean(time, node_vector(vectors, "xdut.ct"), differential, STOP - WINDOW, STOP),
            "gate": whole_periods_mean(time, gate, differential, STOP - WINDOW, STOP)}


# a gate step that moves the gates' mean by less than this gives no slope worth reading
SMALLEST_GATE_STEP = 5e-3


def gate_gain(results, mode, gates):
    """Carrier change per volt of the pair's gate bias (Hz/V), between the base run and one with current drawn from the gates."""
    runs = {}
    for suffix, what in (("", "base run"), ("_gate", "run with the gate bias stepped")):
        name = f"transient_{mode}{suffix}"
        if name not in results:
            raise ModelBenchError(f"the {mode} {what} ({name}) is missing, so there is no gate-bias slope to read")
        runs[suffix] = running_bias(results[name], name, gates)
    change = runs["_gate"]["gate"] - runs[""]["gate"]
    if not abs(change) >= SMALLEST_GATE_STEP:
        raise ModelBenchError(f"the {mode} gates' mean moved {change * 1e3:.3g} mV with current drawn from them, "
                              "so the two runs give no gate-bias slope")
    return (runs["_gate"]["frequency"] - runs[""]["frequency"]) / change, change, runs[""]


def local_gains(results, mode, drawn):
    """A mode's tuning gain (Hz/V) and current pushing (Hz/A) against its base run, all read in the same window."""
    runs = {}
    for suffix, what in (("", "base run"), ("_tuned", "run with vtune stepped"),
                         ("_current", "run with the core current stepped")):
        name = f"transient_{mode}{suffix}"
        if name not in results:
            raise ModelBenchError(f"the {mode} {what} ({name}) is missing, so there is no local slope to read")
        runs[suffix] = transient_figures(results[name], name)
    tuning_gain = (runs["_tuned"]["frequency"] - runs[""]["frequency"]) / VTUNE_STEP
    try:
        pushing = model.current_pushing(runs[""], runs["_current"], drawn)
    except model.ModelError as error:
        raise ModelBenchError(f"{mode}: {error}") from None
    return runs[""], tuning_gain, pushing, runs["_current"]["current"] - runs[""]["current"]


def gate_resistance(results, mode, gates):
    """The gates' common DC resistance (ohm) to a current drawn from each, from the operating point's .dc."""
    name = f"op_{mode}"
    sweep = plot_named(results[name], "dc transfer", name)
    mean = 0.5 * (np.real(node_vector(sweep, gates[0])) + np.real(node_vector(sweep, gates[1])))
    if mean.size != 4:
        raise ModelBenchError(f"{name} swept {mean.size} points of the gate currents, expected four")
    # the first point draws nothing and the last draws the probe current from both gates
    resistance = (mean[0] - mean[-1]) / GATE_PROBE_CURRENT
    if not resistance > 0:
        raise ModelBenchError(f"the {mode} gates' mean does not fall when current is drawn from them ({resistance:.4g} ohm)")
    return resistance


def operating_current(results, mode):
    op = plot_named(results[f"op_{mode}"], "operating point", f"op_{mode}")
    return float(np.real(vector(op, "i(l.xdut.xcoils.ld1)")[0] + vector(op, "i(l.xdut.xcoils.ld2)")[0]))


def tank_matrices(results, drain, source):
    """Per-side impedance matrices at the drain and source from a drain- and a source-driven run."""
    drain_plot = plot_named(results[drain], "ac analysis", drain)
    frequencies = vector(drain_plot, "frequency").real
    columns = []
    for name in (drain, source):
        plot = plot_named(results[name], "ac analysis", name)
        columns.append((vector(plot, "v(xdut.dp)") - vector(plot, "v(xdut.dn)")) / 2)
        columns.append((vector(plot, "v(xdut.sp)") - vector(plot, "v(xdut.sn)")) / 2)
    matrices = np.moveaxis(np.array([[columns[0], columns[2]], [columns[1], columns[3]]]), -1, 0)
    return frequencies, matrices, drain_plot


def extra_admittance(coils, temp, frequencies, matrices):
    return np.array([np.linalg.inv(matrix) - model.coil_admittance(coils, temp, 2 * math.pi * f)
                     for f, matrix in zip(frequencies, matrices)])


def device_figures(results, name, temp):
    op = plot_named(results, "operating point", name)
    gm = float(np.real(vector(op, "@n.xm.nsg13_hv_nmos[gm]")[0]))
    current = -float(np.real(vector(op, "i(vdrain)")[0]))
    frequencies, found = generators(plot_named(results, "noise spectral", name), name)
    channel = sum(density for key, density in found.items() if key.startswith("n.xm.") and key.rstrip("#").endswith("_idid"))
    flicker = sum(density for key, density in found.items() if key.startswith("n.xm.") and "flicker" in key)
    if np.isscalar(channel) or np.isscalar(flicker):
        raise ModelBenchError(f"{name} gave no channel or flicker noise for the pair device")
    sweep = plot_named(results, "dc transfer", name)
    table = -np.real(vector(sweep, "i(vdrain)"))
    outer = np.real(vector(sweep, "v(supply)"))
    gates = int(np.argmax(outer != outer[0])) if np.any(outer != outer[0]) else table.size
    drains = table.size // gates
    if gates < 50 or drains < 50 or table.size != gates * drains:
        raise ModelBenchError(f"{name} swept {table.size} points, which is no grid of gate and drain voltages")
    source = np.real(vector(sweep, "v(s)"))
    gate = (np.real(vector(sweep, "v(g)")) - source).reshape(drains, gates)[0]
    drain = (np.real(vector(sweep, "v(d)")) - source).reshape(drains, gates)[:, 0]
    kt = model.BOLTZMANN * (temp + model.KELVIN)
    return {"gm": gm, "current": current, "gamma": float(channel[-1]) / (4 * kt * gm), "beta": gm ** 2 / (2 * current),
            "flicker": (frequencies, flicker),
            "table": {"gate": gate, "drain": drain, "current": table.reshape(drains, gates).T}}


def each_mode(mode_lines):
    """Every mode's lines and model result. A mode that fails prints why and no figures, and leaves the other mode's."""
    lines, results = [], {}
    for mode in MODES:
        try:
            found, result = mode_lines(mode)
        except (ModelBenchError, MeasureError, model.ModelError) as error:
            print(f"model: {mode}: {error}", file=sys.stderr)
            continue
        lines += found
        results[mode] = result
    if not results:
        raise ModelBenchError("no mode gave figures")
    return lines, results


def measure(bench, folder, header, coil_file, coils, corner, temp):
    # signoff runs its corners and benches side by side, a core each, so the decks run one at a
    # time on one ngspice thread each. Four at a time had held more threads than cores in a CI
    # run, where the decks took 830 to 1144 s of CPU per corner against 431 s at typical in a
    # run of the bench beside fewer threads than cores.
    # The operating points come first, since each mode's current step is a share of its own current
    results = {f"op_{mode}": run(folder, f"op_{mode}", bench.operating_point(mode)) for mode in MODES}
    drawn = {mode: CURRENT_STEP * operating_current(results, mode) for mode in MODES}
    for mode, current in drawn.items():
        if not current > 0:
            raise ModelBenchError(f"the {mode} core draws {current / CURRENT_STEP * 1e3:.4g} mA at the operating point, "
                                  "so there is no current to step")

    gates = (bench.pair.nodes["g"], bench.mirror.nodes["g"])
    gate_drawn = {mode: GATE_STEP / gate_resistance(results, mode, gates) for mode in MODES}
    jobs = {}
    for mode in MODES:
        jobs[f"transient_{mode}"] = bench.transient(mode)
        jobs[f"transient_{mode}_tuned"] = bench.transient(mode, VTUNE + VTUNE_STEP)
        jobs[f"transient_{mode}_current"] = bench.transient(mode, drawn=drawn[mode])
        jobs[f"transient_{mode}_gate"] = bench.transient(mode, gate_drawn=gate_drawn[mode])
    jobs.update({"tank_drain": bench.tank("drain"), "tank_source": bench.tank("source"),
                 "tank_noise": bench.tank("noise"), "coils": coil_deck(header, coil_file, COIL_CAPACITANCE)})
    for mode in MODES:
        jobs[f"running_drain_{mode}"] = bench.tank("drain", True, mode)
        jobs[f"running_source_{mode}"] = bench.tank("source", True, mode)

    # the transients first
    for name, deck in jobs.items():
        results[name] = (simulate if name.startswith("transient") else run)(folder, name, deck)

    # slow noise at each mode's running bias, from its base transient
    settled = {}
    for mode in MODES:
        name = f"transient_{mode}"
        try:
            settled[mode] = running_bias(results[name], name, gates)
        except (ModelBenchError, MeasureError) as error:
            print(f"model: {mode}: no running bias for its slow noise: {error}", file=sys.stderr)
            continue
        for output in ("core", "gate", "control"):
            results[f"{output}_{mode}"] = run(folder, f"{output}_{mode}", bench.running_noise(mode, output, settled[mode]))

    # coil file alone
    coil_plot = plot_named(results["coils"], "ac analysis", "coils")
    coil_frequencies = vector(coil_plot, "frequency").real
    coil_tank = resonance_of(coil_frequencies, (vector(coil_plot, "v(dp)") - vector(coil_plot, "v(dn)")) / 2)

    # the tail off gives the tank's loss without the pair's gain
    frequencies, idle, idle_plot = tank_matrices(results, "tank_drain", "tank_source")
    idle_extra = extra_admittance(coils, temp, frequencies, idle)
    drain_tank = resonance_of(frequencies, idle[:, 0, 0])
    noise_frequencies, tank_generators = generators(plot_named(results["tank_noise"], "noise spectral", "tank_noise"), "tank_noise")
    tank_generators = device_totals(tank_generators)
    # one current across both drains drives the differential port, so each side carries twice its density
    tank_noise = {name: 2 * value for name, value in
                  grouped(bench, noise_frequencies, tank_generators, drain_tank.frequency).items()}
    negative = sorted(name for name, density in tank_generators.items()
                      if float(np.interp(drain_tank.frequency, noise_frequencies, density)) < 0)

    def mode_lines(mode):
        lines = []
        op = plot_named(results[f"op_{mode}"], "operating point", f"op_{mode}")

        def at(net):
            return float(np.real(vector(op, f"v({net})")[0])) if net not in GROUND else 0.0

        bias = {"gate": at(bench.pair.nodes["g"]), "source": at("xdut.sp"), "drain": at("xdut.dp")}
        name = f"device_{mode}"
        device = device_figures(run(folder, name, device_deck(header, bench.pair_device, bias)), name, temp)
        figures, tuning_gain, pushing, step = local_gains(results, mode, drawn[mode])

        # with the tail running, the pair's charge; with it off, the loss
        _, running, running_plot = tank_matrices(results, f"running_drain_{mode}", f"running_source_{mode}")
        running_extra = extra_admittance(coils, temp, frequencies, running)
        extra = idle_extra.real + 1j * running_extra.imag
        gate_ratio = float(np.interp(figures["frequency"], frequencies, np.abs(
            vector(idle_plot, f"v({bench.pair.nodes['g']})") / vector(idle_plot, "v(xdut.dn)"))))

        if mode not in settled:
            raise ModelBenchError(f"the {mode} base transient gave no running bias, so there is no slow noise")
        gate_slope, gate_step, _ = gate_gain(results, mode, gates)
        slow_frequencies, slow, densities = None, {}, {}
        # in oscillation the tail sets the core current, so the pair's own noise into the hold at ct is left out
        for output, gain, kept in (("control", tuning_gain, lambda key: True),
                                   ("core", pushing, lambda key: key not in ("coil loss", "pair")),
                                   ("gate", gate_slope, lambda key: key != "coil loss")):
            name = f"{output}_{mode}"
            frequencies_found, found = generators(plot_named(results[name], "noise spectral", name), name, referred=False)
            if slow_frequencies is not None and not np.allclose(frequencies_found, slow_frequencies):
                raise ModelBenchError(f"{name} swept other frequencies than the other slow noise decks")
            slow_frequencies = frequencies_found
            label = {"control": "control", "core": "core current", "gate": "gate bias"}[output]
            parts = {key: density for key, density in grouped(bench, frequencies_found, device_totals(found)).items() if kept(key)}
            if not parts:
                raise ModelBenchError(f"{name} gave no noise generators for the {label}")
            slow.update({f"{key} ({label})": (gain, density) for key, density in parts.items()})
            densities[output] = float(np.sqrt(np.interp(model.OFFSET, frequencies_found, sum(parts.values()))))
        flicker_frequencies, flicker = device["flicker"]

        inputs = {"corner": corner, "mode": mode, "temp": temp, "vdd": at("vdd"), "gate_bias": bias["gate"],
                  "gate_ratio": gate_ratio, "tail_current": figures["current"], "device_table": device["table"],
                  "beta": device["beta"], "gamma": device["gamma"],
                  "tank_frequencies": frequencies, "tank_extra": extra, "tank_noise": tank_noise,
                  "slow_frequencies": slow_frequencies,
                  "pair_flicker": np.interp(slow_frequencies, flicker_frequencies, flicker), "slow_noise": slow,
                  "coil_check": {"capacitance": COIL_CAPACITANCE, "q": coil_tank.q, "frequency": coil_tank.frequency,
                                 "frequencies": coil_frequencies}}
        path = folder / f"model_{mode}_inputs.json"
        model.write_inputs(path, inputs)
        result = model.estimate(model.read_inputs(path), coils)
        error = abs(result.amplitude - figures["amplitude"]) / figures["amplitude"] * 100
        pn = model.dbc(result.at(model.OFFSET))
        power = figures["current"] * at("vdd")
        summary = {"corner": corner, "mode": mode, "label": model.LABEL,
                   "figures": {"pn_dbc": pn, "f_model_ghz": result.frequency / 1e9, "f_transient_ghz": figures["frequency"] / 1e9,
                               "amplitude_model_v": result.amplitude, "amplitude_transient_v": figures["amplitude"],
                               "amp_err_pct": error, "tank_q": result.tank.q,
                               "conduction_half_angle_deg": math.degrees(result.half_angle),
                               "core_ma": figures["current"] * 1e3, "power_core_mw": power * 1e3,
                               "pushing_mhz_per_ma": pushing / 1e9, "pushing_step_ua": step * 1e6,
                               "kvco_mhz_per_v": tuning_gain / 1e6, "kvco_vtune_v": [VTUNE, VTUNE + VTUNE_STEP],
                               "gate_gain_mhz_per_v": gate_slope / 1e6, "running_centre_tap_v": settled[mode]["centre_tap"],
                               "running_gate_v": settled[mode]["gate"], "core_noise_pa": densities["core"] * 1e12,
                               "gate_noise_nv": densities["gate"] * 1e9, "control_noise_nv": densities["control"] * 1e9},
                   "curve": {"offset_hz": result.offsets, "total_dbc": model.dbc(result.total),
                             "contributors": {key: model.dbc(values) for key, values in result.shares().items()}}}
        model.write_inputs(folder / f"model_{mode}.json", summary)
        tail = float(np.real(vector(op, "i(l.xdut.xcoils.ld1)")[0] + vector(op, "i(l.xdut.xcoils.ld2)")[0]))
        lines += [f"{mode}: tail {figures['current'] * 1e3:.4g} mA in the transient, {tail * 1e3:.4g} mA at the operating point",
                  f"{mode}: tank {result.tank.frequency / 1e9:.4g} GHz, {result.tank.resistance:.4g} ohm, "
                  f"{result.tank.capacitance * 1e12:.4g} pF, Q {result.tank.q:.3g}, source ratio {result.tank.source_ratio:.3g}, "
                  f"gate ratio {gate_ratio:.3g}",
                  f"{mode}: drain tank {result.drain.resistance:.4g} ohm, {result.drain.capacitance * 1e12:.4g} pF, Q {result.drain.q:.3g}",
                  f"{mode}: amplitude {result.amplitude * 1e3:.4g} mV per side (current-limited {result.current_limited * 1e3:.4g}, "
                  f"voltage-limited {result.voltage_limited * 1e3:.4g}, hard-switched {result.hard_switched * 1e3:.4g}), "
                  f"centre tap {result.centre_tap:.3g} V, transient {figures['amplitude'] * 1e3:.4g} mV at "
                  f"{figures['frequency'] / 1e9:.4g} GHz",
                  f"{mode}: gm {device['gm'] * 1e3:.4g} mS per device, gamma {device['gamma']:.3g}, beta {device['beta']:.4g} A/V2, "
                  f"half conduction angle {math.degrees(result.half_angle):.3g} deg, ISF rms2 {result.isf_rms2:.3g}, ISF dc {result.isf_dc:.3g}",
                  f"{mode}: tuning gain {tuning_gain / 1e6:.4g} MHz/V from vtune {VTUNE:g} to {VTUNE + VTUNE_STEP:g} V, "
                  f"current pushing {pushing / 1e9:.4g} MHz/mA from {figures['current'] * 1e3:.4g} mA with "
                  f"{drawn[mode] * 1e6:.3g} uA drawn from the centre tap ({step * 1e6:.3g} uA more in the drain spirals)",
                  f"{mode}: gate-bias gain {gate_slope / 1e6:.4g} MHz/V for {gate_step * 1e3:.3g} mV on the gates' mean with "
                  f"{gate_drawn[mode] * 1e6:.3g} uA drawn from each gate",
                  f"{mode}: running bias ct {settled[mode]['centre_tap']:.4g} V against {at('xdut.ct'):.4g} V at the operating point, "
                  f"gates {settled[mode]['gate']:.4g} V",
                  f"{mode}: slow noise at 1 MHz at the running bias: core current {densities['core'] * 1e12:.4g} pA/rtHz, "
                  f"gate bias {densities['gate'] * 1e9:.4g} nV/rtHz, control {densities['control'] * 1e9:.4g} nV/rtHz"]
        gains = {"(control)": f"{tuning_gain / 1e6:.4g} MHz/V", "(core current)": f"{pushing / 1e9:.4g} MHz/mA",
                 "(gate bias)": f"{gate_slope / 1e6:.4g} MHz/V"}
        for key, values in sorted(result.contributors.items(), key=lambda item: -result.at(model.OFFSET, item[1])):
            through = next((f", through {gain}" for suffix, gain in gains.items() if key.endswith(suffix)), "")
            lines.append(f"{mode}: {key}: {model.dbc(result.at(model.OFFSET, values)):.1f} dBc/Hz at 1 MHz{through}")
        # pushing as a magnitude, so that no row with a lone max could be met by its sign
        lines += [f"pn_{mode}_dbc = {pn:.4g}", f"amp_err_{mode}_pct = {error:.4g}",
                  f"pushing_{mode}_mhz_per_ma = {abs(pushing) / 1e9:.4g}", f"kvco_{mode}_mhz_per_v = {tuning_gain / 1e6:.4g}",
                  f"core_noise_{mode}_pa = {densities['core'] * 1e12:.4g}", f"gate_noise_{mode}_nv = {densities['gate'] * 1e9:.4g}",
                  f"gate_gain_{mode}_mhz_per_v = {abs(gate_slope) / 1e6:.4g}"]
        return lines, result

    lines, results_by_mode = each_mode(mode_lines)
    result = next(iter(results_by_mode.values()))
    lines.append(f"coil check: model Q {result.coil.q:.4g}, .ac Q {coil_tank.q:.4g}, (1 + k1) Q_D {result.coil_q:.4g}")
    if negative:
        lines.append("negative generators at the tank: " + " ".join(negative))
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 benches/model.py")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--temp", default=os.environ.get("SIGNOFF_TEMP"))
    parser.add_argument("--top", default="cells/lavco.spice")
    parser.add_argument("--coils", default="cells/lavco_coils.spice")
    options = parser.parse_args(arguments)
    try:
        for key in ("folder", "header", "netlist", "corner", "temp"):
            if not getattr(options, key):
                raise ModelBenchError(f"no {key}: set SIGNOFF_{'DIR' if key == 'folder' else key.upper()} or give --{key}")
        folder = Path(options.folder).resolve()
        header, netlist = Path(options.header).resolve(), Path(options.netlist).resolve()
        for path in (header, netlist):
            if not path.is_file():
                raise ModelBenchError(f"{path} is missing")
        temp = float(options.temp)
        coils = model.read_coils(options.coils)
        top_text = top_cell_text(Path(options.top))
        subcircuits, globals_ = parse_netlist(netlist.read_text(errors="replace") + "\n" + top_text)
        devices = walk(subcircuits, bench_instances(subcircuits), globals_)
        bench = Bench(header, netlist, top_text, subcircuits, devices)
        figures = measure(bench, folder, header, Path(options.coils).resolve(), coils, options.corner, temp)
    except (ModelBenchError, StressError, MeasureError, model.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for line in figures:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
