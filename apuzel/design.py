# ------------------------------------------------------------------------
# design.py    reader of the committed design file
# ------------------------------------------------------------------------

from pathlib import Path

import yaml

from apuzel import filter as filter_cell
from apuzel import ota

DESIGN = Path("design/hpf1.yaml")


def _parse_error(error: yaml.YAMLError) -> str:
    mark = getattr(error, "problem_mark", None)
    if mark is None:
        return str(error)
    return f"{error.problem} (at line {mark.line + 1}, column {mark.column + 1})"


def load(path: Path = DESIGN) -> dict:
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"design file missing: {path}")

    # parse
    try:
        with open(path, encoding="utf-8") as handle:
            data = yaml.safe_load(handle)
    except yaml.YAMLError as error:
        raise ValueError(f"{path} is no valid YAML: {_parse_error(error)}") from error
    except UnicodeDecodeError as error:
        raise ValueError(f"{path} is no text file: {error}") from error
    if not isinstance(data, dict) or "ota" not in data:
        raise ValueError(f"{path} holds no ota section")

    # device sizes and filter settings
    try:
        ota.devices(data)
        filter_cell.settings(data)
        filter_cell.devices(data)
    except KeyError as error:
        raise KeyError(f"{path}: {error.args[0]}") from error
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error
    return data
