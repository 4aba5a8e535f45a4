# ------------------------------------------------------------------------
# design.py    reader of the committed design file
# ------------------------------------------------------------------------

from pathlib import Path

import yaml

DESIGN = Path("design/hpf1.yaml")


def load(path: Path = DESIGN) -> dict:
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"design file missing: {path}")
    with open(path) as handle:
        data = yaml.safe_load(handle)
    if not isinstance(data, dict) or "ota" not in data:
        raise ValueError(f"{path} holds no ota section")
    return data
