import tomllib
from pathlib import Path

CONFIG = "signoff/lavco.toml"


def entries(key, config=CONFIG):
    """Every [[key]] table of a signoff configuration and the files it includes, included ones first."""
    data = tomllib.loads(Path(config).read_text())
    found = entries(key, data["include"]) if "include" in data else []
    return found + data.get(key, [])
