"""Read one of the project's TOML files (corner file, list of unmet figures,
catalogue of the specification) with one error naming the file: missing or
not valid TOML.  Standard library only."""
from __future__ import annotations

import tomllib
from pathlib import Path


def read(path: Path, error: type[Exception], missing: str) -> dict:
    """The parsed file; ``error(f"{path}: {missing}")`` where it does not
    exist, ``error(f"{path}: not valid TOML: ...")`` where it does not parse."""
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise error(f"{path}: {missing}") from None
    except tomllib.TOMLDecodeError as e:
        raise error(f"{path}: not valid TOML: {e}") from None
