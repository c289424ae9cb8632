import tomllib
from pathlib import Path

CONFIG = "signoff/lavco.toml"


def entries(key, config=CONFIG):
    """Every [[key]] table of a signoff configuration and the files it includes, included ones first."""
    data = tomllib.loads(Path(config).read_text())
    found = entries(key, data["include"]) if "include" in data else []
    return found + data.get(key, [])


def extracted_cells(config=CONFIG):
    """The cells whose [[cell]] entry gives signoff an extracted netlist to simulate."""
    return [cell["name"] for cell in entries("cell", config) if cell.get("extracted")]


def limit_text(row, least="≥", most="≤"):
    """A row's limits in words, with its unit."""
    parts = []
    if "min" in row:
        parts.append(f"{least} {row['min']:g}")
    if "max" in row:
        parts.append(f"{most} {row['max']:g}")
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")
