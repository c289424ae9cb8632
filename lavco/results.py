import argparse
import csv
import json
import sys
import tomllib
from pathlib import Path

from lavco.config import CONFIG, entries, extracted_cells, limit_text


def load_values(path, corners):
    """{row: {corner: [(value, netlist)]}} from signoff's values.csv; a sample's place starts with its corner."""
    found = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = next((name for name in corners if record["where"].startswith(name)), record["where"])
            found.setdefault(record["row"], {}).setdefault(corner, []).append((float(record["value"]), record["netlist"]))
    return found


def printed(folder, row, corner):
    """Figures that a post script printed for one corner, when signoff recorded none for the row."""
    bench, _, figure = row["figure"].partition(".")
    log = Path(folder) / bench / corner / "post.log"
    if not log.is_file():
        return None, {}
    found = {}
    for line in log.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name.strip()] = float(value)
    stem, _, unit = figure.rpartition("_")
    per_mode = {mode: found[f"{stem}_{mode}_{unit}"] for mode in ("ln", "lp") if f"{stem}_{mode}_{unit}" in found}
    return found.get(figure), per_mode


SCHEMATIC_NOTE = ": simulated from the SPICE netlist, with no layout extracted"


def drawn_cells(report, cells):
    """The cells that no note of signoff's report names as simulated from their SPICE netlist.
    signoff labels a run 'schematic' when any of its cells is one, so these are named apart."""
    notes = []

    def walk(node):
        if isinstance(node, dict):
            for value in node.values():
                walk(value)
        elif isinstance(node, list):
            for value in node:
                walk(value)
        elif isinstance(node, str) and node.endswith(SCHEMATIC_NOTE):
            notes.append(node)

    walk(json.loads(Path(report).read_text()))
    if not notes:
        raise ValueError(f"{report} names no cell simulated from its SPICE netlist")
    schematic = {name.strip() for note in notes for name in note[:-len(SCHEMATIC_NOTE)].split(",")}
    return [cell for cell in cells if cell not in schematic]


def worst(row, values):
    if "max" in row and "min" not in row:
        return max(values)
    if "min" in row and "max" not in row:
        return min(values)
    centre = (row["min"] + row["max"]) / 2
    return max(values, key=lambda value: abs(value - centre))


def met(row, value):
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


def table(rows, values, pending, folder, corners, drawn=()):
    lines = ["| Row | Limit | " + " | ".join(corners) + " | Met | Source |",
             "|---|---|" + "---|" * len(corners) + "---|---|"]
    for row in rows:
        name = row["name"]
        measured = values.get(name, {})
        judged = ["typical"] if row.get("samples") else row.get("corners", corners)
        cells, verdicts, sources = [], [], set()
        for corner in corners:
            if corner not in judged:
                cells.append("")
                continue
            found = measured.get(corner)
            if not found:
                value, per_mode = printed(folder, row, corner)
                if value is not None:
                    cells.append(f"{value:.4g}" + ("" if met(row, value) else " ✗"))
                    verdicts.append(met(row, value))
                    sources.add("schematic")
                else:
                    modes = ", ".join(f"{mode} {figure:.4g}" for mode, figure in per_mode.items())
                    cells.append("no figure" + (f" ({modes} only)" if modes else ""))
                    verdicts.append(False)
                continue
            value = worst(row, [value for value, _ in found])
            sources.update(netlist for _, netlist in found)
            count = f" ({len(found)} samples)" if len(found) > 1 else ""
            cells.append(f"{value:.4g}{count}" + ("" if met(row, value) else " ✗"))
            verdicts.append(met(row, value))
        label = name + (" (stretch)" if row.get("stretch") else "")
        bench = row["figure"].partition(".")[0]
        if not measured and (name in pending or not (Path(folder) / bench).is_dir()):
            reason = pending.get(name, f"not built yet: there is no {bench} bench")
            lines.append(f"| {label} | {limit_text(row)} | " + " | ".join("" for _ in corners) + f" | no | pending: {reason} |")
            continue
        verdict = "yes" if verdicts and all(verdicts) else "no"
        if drawn and "schematic" in sources:
            sources = (sources - {"schematic"}) | {"extracted " + ", ".join(drawn)}
        if bench == "model" and sources:
            sources = {"model" + (", inputs from extracted " + ", ".join(drawn) if drawn else "")}
        lines.append(f"| {label} | {limit_text(row)} | " + " | ".join(cells) + f" | {verdict} | {', '.join(sorted(sources)) or 'none'} |")
    return "\n".join(lines)


def pending_rows(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        key, _, reason = line.partition(" ")
        if key.startswith("lavco:spec:"):
            found[key.split(":")[2]] = reason.strip()
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m lavco.results")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--values", default="build/signoff/lavco/spec/values.csv")
    parser.add_argument("--pending", default="signoff/pending")
    options = parser.parse_args(arguments)
    if not Path(options.values).is_file():
        print(f"results: {options.values} is missing; run make test first", file=sys.stderr)
        return 1
    folder = Path(options.values).parent
    corners = [corner["name"] for corner in entries("corner", options.config)]
    rows = entries("spec", options.config)
    report = folder.parent / "report.json"
    if not report.is_file():
        print(f"results: {report} is missing; run make test first", file=sys.stderr)
        return 1
    cells = tomllib.loads(Path(options.config).read_text()).get("library", {}).get("cells", [])
    try:
        drawn = [cell for cell in drawn_cells(report, cells) if cell in extracted_cells(options.config)]
    except ValueError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    print(table(rows, load_values(options.values, corners), pending_rows(options.pending), folder, corners, drawn))
    return 0


if __name__ == "__main__":
    sys.exit(main())
