import argparse
import dataclasses
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lavco.measure import Oscillation  # noqa: E402

NS = 1e-9
KIT_MOS = {
    "sg13_lv_nmos": ("lv", "n"),
    "sg13_lv_pmos": ("lv", "p"),
    "sg13_hv_nmos": ("hv", "n"),
    "sg13_hv_pmos": ("hv", "p"),
}
TERMINALS = ("d", "g", "s", "b")
PAIRS = (("d", "g"), ("d", "s"), ("g", "s"), ("d", "b"), ("g", "b"), ("s", "b"))
GROUND = {"0", "gnd"}

TOP_PORTS = ["vdd", "vss", "en", "mode", "band2", "band1", "band0", "vtune", "iref", "outp", "outn"]
DIVIDER_PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "iref"]

TOP_CONNECTIONS = {**{port: port for port in TOP_PORTS}, "vss": "0"}
DIVIDER_CONNECTIONS = {"vdd": "divider_vdd", "vss": "0", "inp": "outp", "inn": "outn", "outp": "d1p", "outn": "d1n", "iref": "divider_iref"}
LOAD_CONNECTIONS = {"vdd": "divider_vdd", "vss": "0", "inp": "d1p", "inn": "d1n", "outp": "d2p", "outn": "d2n", "iref": "load_iref"}

ENABLE = 5 * NS
TO_LOW_POWER = 105 * NS
TO_LOW_NOISE = 165 * NS
DISABLE = 245 * NS
STOP = 290 * NS
EDGE = 0.1 * NS
MAXIMUM_STEP = 5e-12

# each end of the bank at its own worst vtune, both modes in each run: band 0 at the bottom
# of vtune puts the widest span across the varactors' gate and channel, and band 7 at the
# top has the tank's largest resistance. Band 7 also steps to band 0 and back while running
# in ln, after its enable overshoot and before its carrier is read, so that one run holds
# band 7's enable, both band steps and both modes at band 7; at the top of vtune the bank
# switches' nodes dip deepest below the substrate after the upward step
TUNED_BANDS = ((0, 0.2),)
STEPPED = (7, 0)
STEPPED_VTUNE = 0.9
STEP_AWAY = 35 * NS
STEP_BACK = 70 * NS


class StressError(Exception):
    pass


@dataclasses.dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = dataclasses.field(default_factory=list)


@dataclasses.dataclass
class Device:
    path: str
    model: str
    nodes: dict

    @property
    def kind(self):
        return KIT_MOS[self.model][0]

    @property
    def polarity(self):
        return KIT_MOS[self.model][1]


# netlist

def logical_lines(text):
    """Lower-case lines with comments removed and continuation lines joined."""
    lines = []
    for line in text.splitlines():
        line = re.sub(r"\s\$.*$|;.*$", "", line).strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance_words(line):
    """Name, nodes and model of an x line (or an m line of a kit MOS), parameters dropped."""
    line = re.sub(r"\s*=\s*", "=", line)
    words = [word for word in line.split() if "=" not in word and word != "params:"]
    if len(words) < 3:
        raise StressError(f"an instance without nodes or model: {line}")
    return words[0], words[1:-1], words[-1]


def parse_netlist(text):
    """Subcircuits by name. ngspice keeps the first definition of a name, so later ones are skipped."""
    found, current, skipping, globals_ = {}, None, False, set(GROUND)
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None or skipping:
                raise StressError(f"nested .subckt {words[1]} is not supported")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            if words[1] in found:
                skipping = True
            else:
                current = Subcircuit(words[1], ports)
        elif words[0] == ".ends":
            if current is None and not skipping:
                raise StressError(".ends without .subckt")
            if current is not None:
                found[current.name] = current
            current, skipping = None, False
        elif words[0] == ".global":
            globals_.update(words[1:])
        elif current is not None and words[0][0] in "xm":
            name, nodes, model = instance_words(line)
            if words[0][0] == "x" or model in KIT_MOS:
                current.instances.append((name, nodes, model))
    if current is not None or skipping:
        raise StressError("the netlist ends inside a .subckt")
    return found, globals_


def walk(subcircuits, instances, globals_=GROUND, prefix="", mapping=None, depth=0):
    """Every kit MOS under the given instances, with ngspice's flat names of the instance and its terminal nets."""
    if depth > 30:
        raise StressError("the hierarchy is deeper than 30 levels; is a cell instantiating itself?")
    mapping = mapping or {}
    devices = []

    def net(node):
        if node in mapping:
            return mapping[node]
        if node in globals_:
            return node
        return prefix + node

    for name, nodes, model in instances:
        path = prefix + name
        if model in KIT_MOS:
            if len(nodes) != 4:
                raise StressError(f"{path} has {len(nodes)} nodes, a kit MOS has four")
            devices.append(Device(path, model, dict(zip(TERMINALS, map(net, nodes)))))
        elif model in subcircuits:
            child = subcircuits[model]
            if len(nodes) != len(child.ports):
                raise StressError(f"{path} gives {len(nodes)} nodes to {model}, which has {len(child.ports)} ports")
            inner = dict(zip(child.ports, map(net, nodes)))
            devices += walk(subcircuits, child.instances, globals_, path + ".", inner, depth + 1)
    return devices


# figures

def pair_extremes(devices, voltage):
    """Largest |V| across each terminal pair, worst first: (volts, device, pair, time index)."""
    found = []
    for device in devices:
        for a, b in PAIRS:
            difference = np.abs(voltage(device.nodes[a]) - voltage(device.nodes[b]))
            index = int(np.argmax(difference))
            found.append((float(difference[index]), device, f"{a}-{b}", index))
    return sorted(found, key=lambda item: -item[0])


def worst_by_kind(devices, voltage):
    worst = {}
    for kind in ("lv", "hv"):
        extremes = pair_extremes([device for device in devices if device.kind == kind], voltage)
        if extremes:
            worst[kind] = extremes[0]
    return worst


def larger(kept, found):
    """The record with the larger first item, the kept one on a tie."""
    return found if kept is None or found[0] > kept[0] else kept


def deepest_below(devices, voltage, substrate="0"):
    """Deepest NMOS source or drain below the substrate: (volts, device, terminal, time index), 0 V when none is below."""
    deepest = (0.0, None, "", 0)
    for device in devices:
        if device.polarity != "n":
            continue
        for terminal in ("s", "d"):
            depth = voltage(substrate) - voltage(device.nodes[terminal])
            index = int(np.argmax(depth))
            if depth[index] > deepest[0]:
                deepest = (float(depth[index]), device, terminal, index)
    return deepest


# ngspice raw file

def read_plots(path):
    """Every plot of an ngspice raw file, binary or ASCII, as {plot name: {vector name: values}}.

    Vector names keep their spaces, a name listed twice is kept twice (the second with a #), and
    a complex plot gives complex values.
    """
    data = Path(path).read_bytes()
    plots, position = {}, 0
    while position < len(data):
        names, count, points, flags, plot = [], 0, 0, "", ""
        while True:
            end = data.index(b"\n", position)
            line = data[position:end].decode(errors="replace")
            position = end + 1
            key, _, value = line.partition(":")
            key = key.strip().lower()
            if key == "flags":
                flags = value.strip().lower()
            elif key == "no. variables":
                count = int(value)
            elif key == "no. points":
                points = int(value)
            elif key == "plotname":
                plot = value.strip().lower()
            elif key == "variables":
                for _ in range(count):
                    end = data.index(b"\n", position)
                    name = data[position:end].decode().strip().split("\t")[1].lower()
                    while name in names:
                        name += "#"
                    names.append(name)
                    position = end + 1
            elif key in ("binary", "values"):
                break
        width = 2 if "complex" in flags else 1
        if key == "binary":
            size = count * points * width * 8
            table = np.frombuffer(data[position:position + size], dtype="<f8")
            position += size
        else:
            words = data[position:].decode().replace(",", " ").split()
            numbers = [word for k, word in enumerate(words[:points * (count * width + 1)]) if k % (count * width + 1) != 0]
            table = np.array(numbers, dtype=float)
            position = len(data)
        if table.size != count * points * width:
            raise StressError(f"{path} is cut short")
        table = table.reshape(points, count, width)
        values = table[:, :, 0] + 1j * table[:, :, 1] if width == 2 else table[:, :, 0]
        while plot in plots:
            plot += "#"
        plots[plot] = {name: values[:, k] for k, name in enumerate(names)}
    return plots


def read_raw(path):
    """{vector name: values} of the first transient plot of an ngspice raw file."""
    for plot, vectors in read_plots(path).items():
        if plot.startswith("transient"):
            if any(np.iscomplexobj(values) for values in vectors.values()):
                raise StressError(f"{path} holds a complex transient plot")
            return vectors
    raise StressError(f"{path} holds no transient plot")


def node_vector(vectors, net):
    if net in GROUND:
        return np.zeros_like(vectors["time"])
    for name in (f"v({net})", net):
        if name in vectors:
            return vectors[name]
    raise StressError(f"the simulation saved no vector for net {net}")


# deck

def ports_of(subcircuits, name, expected):
    if name not in subcircuits:
        raise StressError(f"the netlist has no .subckt {name}")
    ports = subcircuits[name].ports
    if sorted(ports) != sorted(expected):
        raise StressError(f"{name} has ports {' '.join(ports)}, expected {' '.join(expected)}")
    return ports


def bench_instances(subcircuits):
    """The bench's lavco and two dividers as (name, nodes, cell), their nodes in each cell's own port order."""
    found = []
    for name, cell, expected, connections in (("xdut", "lavco", TOP_PORTS, TOP_CONNECTIONS),
                                              ("xdivider", "lavco_div2", DIVIDER_PORTS, DIVIDER_CONNECTIONS),
                                              ("xload", "lavco_div2", DIVIDER_PORTS, LOAD_CONNECTIONS)):
        found.append((name, [connections[port] for port in ports_of(subcircuits, cell, expected)], cell))
    return found


def pulse_line(name, node, levels):
    """A PWL source that steps between (time, level) pairs with 100 ps edges, driven through 1 kohm."""
    points = ["0", levels[0][1]]
    for time, level in levels[1:]:
        points += [f"{time:.4g}", points[-1], f"{time + EDGE:.4g}", level]
    return [f"v{name} {node}_drive 0 pwl({' '.join(points)})", f"r{name} {node}_drive {node} 1k"]


def band_bits(band):
    return ["{vdd}" if (band >> k) & 1 else "0" for k in (2, 1, 0)]


def build_deck(header, netlist, top_text, subcircuits, band, vtune, nets, stepped=None):
    title = f"band {band}" if stepped is None else f"band {stepped[0]} stepped to {stepped[1]} and back"
    title += f", vtune {vtune:g} V"
    lines = [f"* lavco stress at {title}", f'.include "{header}"', f'.include "{netlist}"',
             top_text, "vsupply supply 0 {vdd}", "rsupply supply vdd 0.2", "vdivider divider_supply 0 {vdd}",
             "rdivider divider_supply divider_vdd 0.2"]

    lines += pulse_line("en", "en", [(0, "0"), (ENABLE, "{vdd}"), (DISABLE, "0")])
    lines += pulse_line("mode", "mode", [(0, "{vdd}"), (TO_LOW_POWER, "0"), (TO_LOW_NOISE, "{vdd}")])
    if stepped is None:
        for bit, level in zip(("band2", "band1", "band0"), band_bits(band)):
            lines += pulse_line(bit, bit, [(0, level)])
    else:
        for bit, first, second in zip(("band2", "band1", "band0"), band_bits(stepped[0]), band_bits(stepped[1])):
            lines += pulse_line(bit, bit, [(0, first), (STEP_AWAY, second), (STEP_BACK, first)])
    lines += [f"vvtune vtune_drive 0 {vtune:g}", "rvtune vtune_drive vtune 10k", "cvtune vtune 0 10p"]
    for pin in ("iref", "divider_iref", "load_iref"):
        lines += [f"i{pin} 0 {pin} 50u", f"r{pin} {pin} 0 1meg"]

    lines += [f"{name} {' '.join(nodes)} {cell}" for name, nodes, cell in bench_instances(subcircuits)]

    # kick at the enable edge
    for side, level in (("p", "0.1"), ("n", "-0.1")):
        lines += [f"vkick{side} kick{side} 0 pwl(0 0 {ENABLE:.4g} 0 {ENABLE + EDGE:.4g} {level})",
                  f"rkick{side} kick{side} kick{side}_series 10k", f"ckick{side} kick{side}_series xdut.d{side} 10f"]

    saved = sorted(nets - GROUND)
    for start in range(0, len(saved), 20):
        lines.append(".save " + " ".join(f"v({net})" for net in saved[start:start + 20]))
    lines.append(".options method=gear reltol=1e-4 klu")
    lines.append(f".tran 2p {STOP:.4g} 0 {MAXIMUM_STEP:.4g}")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def stress_runs():
    """(label, file name, band the ln carrier is read at, vtune, band step or None) of each transient."""
    runs = [(f"band {band} at vtune {vtune:g} V", f"stress_band{band}", band, vtune, None) for band, vtune in TUNED_BANDS]
    runs.append((f"band {STEPPED[0]} to {STEPPED[1]} and back at vtune {STEPPED_VTUNE:g} V", "stress_band7", STEPPED[0],
                 STEPPED_VTUNE, STEPPED))
    return runs


def top_cell_text(path):
    """The top cell's text with its own .include lines removed, since its children are already in the netlist."""
    if not path.is_file():
        raise StressError(f"{path} is missing")
    return "\n".join(line for line in path.read_text().splitlines() if not re.match(r"\s*\.include\b", line, re.I))


ERROR = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|too (few|many) parameters|could not find|unknown subckt|undefined", re.I | re.M)


def run_deck(folder, name, deck):
    """Runs one deck in the folder on one ngspice thread and returns its raw file, which must be there."""
    deck_path = folder / f"{name}.sp"
    raw_path = folder / f"{name}.raw"
    deck_path.write_text(deck)
    raw_path.unlink(missing_ok=True)
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    if "SPICE_USERINIT_DIR" not in environment and not (folder / ".spiceinit").is_file():
        shutil.copy(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", "-r", raw_path.name, deck_path.name], cwd=folder, env=environment,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    problems = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if done.returncode != 0 or problems or not raw_path.is_file():
        reason = problems[0] if problems else f"exit code {done.returncode}"
        raise StressError(f"ngspice failed on {deck_path.name}: {reason}")
    return raw_path


def simulate(folder, name, deck):
    return read_raw(run_deck(folder, name, deck))


# command

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 benches/stress.py")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--top", default="cells/lavco.spice")
    options = parser.parse_args(arguments)

    try:
        for key in ("folder", "header", "netlist"):
            if not getattr(options, key):
                raise StressError(f"no {key}: set SIGNOFF_{key.upper() if key != 'folder' else 'DIR'} or give --{key}")
        folder = Path(options.folder).resolve()
        netlist = Path(options.netlist).resolve()
        header = Path(options.header).resolve()
        for path in (netlist, header):
            if not path.is_file():
                raise StressError(f"{path} is missing")

        top_text = top_cell_text(Path(options.top))
        subcircuits, globals_ = parse_netlist(netlist.read_text(errors="replace") + "\n" + top_text)
        devices = walk(subcircuits, bench_instances(subcircuits), globals_)
        if not devices:
            raise StressError("the hierarchy holds no kit MOS")
        nets = {net for device in devices for net in device.nodes.values()}
        if not {"xdut.dp", "xdut.dn"} <= nets:
            raise StressError("lavco has no MOS on nets dp and dn, where the kick and the carrier are taken")
        nets.add("iref")

        worst, deepest, iref_disabled, amplitudes = {}, (0.0, None, "", 0.0, ""), 0.0, []
        runs = stress_runs()
        decks = [build_deck(header, netlist, top_text, subcircuits, settled_band, vtune, nets, stepped)
                 for _, _, settled_band, vtune, stepped in runs]
        # one ngspice thread each, one run at a time, since signoff already runs its corners and
        # benches side by side, a core each
        results = [simulate(folder, run[1], deck) for run, deck in zip(runs, decks)]
        for (run, _, _, _, _), vectors in zip(runs, results):
            time = vectors["time"]

            def voltage(net):
                return node_vector(vectors, net)

            for kind, found in worst_by_kind(devices, voltage).items():
                worst[kind] = larger(worst.get(kind), (*found[:3], time[found[3]], run))
            below = deepest_below(devices, voltage)
            deepest = larger(deepest, (*below[:3], time[below[3]], run))
            disabled = time >= DISABLE
            iref_disabled = max(iref_disabled, float(np.max(voltage("iref")[disabled])))

            carrier = Oscillation(time, voltage("xdut.dp") - voltage("xdut.dn"), TO_LOW_POWER, settle=False)
            if not carrier.valid:
                raise StressError(f"the core does not oscillate in ln, {run} ({carrier.reason}), so its stress is not representative")
            amplitudes.append((run, carrier.amplitude, carrier.frequency))

        for kind in ("lv", "hv"):
            if kind not in worst:
                raise StressError(f"the hierarchy holds no {kind} device")
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    lv_count = sum(device.kind == "lv" for device in devices)
    print(f"devices: {lv_count} lv and {len(devices) - lv_count} hv")
    for run, amplitude, frequency in amplitudes:
        print(f"{run}, ln: {amplitude * 1e3:.0f} mV per side at {frequency / 1e9:.4f} GHz")
    for kind in ("lv", "hv"):
        volts, device, pair, when, run = worst[kind]
        print(f"{kind}_max_v = {volts:.6g}")
        print(f"worst {kind} device: {device.path} ({device.model}) {pair} at {when / NS:.2f} ns, {run}")
    print(f"below_substrate_v = {deepest[0]:.6g}")
    if deepest[1] is not None:
        print(f"deepest nmos terminal: {deepest[1].path} {deepest[2]} at {deepest[3] / NS:.2f} ns, {deepest[4]}")
    print(f"iref_disabled_v = {iref_disabled:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
