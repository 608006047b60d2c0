"""Per-cell routing choices (templates/routing.toml), checked on load."""
from __future__ import annotations

import tomllib
from functools import lru_cache
from pathlib import Path

DEFAULT = Path(__file__).resolve().parents[2] / "templates" / "routing.toml"

#: the options a cell may set, and their type
OPTIONS = {"quiet_crossings": bool, "crossing_units": bool}


class ChoiceError(ValueError):
    pass


@lru_cache(maxsize=None)
def load(path: Path = DEFAULT) -> dict:
    """cell name -> {option: value}."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise ChoiceError(f"{path}: {e}") from None
    netlists = path.parent.parent / "netlists"
    known = {p.stem for p in netlists.glob("*/*.cdl")}
    for cell, opts in data.items():
        if not isinstance(opts, dict):
            raise ChoiceError(f"{path}: '{cell}' must be a [section]")
        if cell not in known:
            raise ChoiceError(f"{path}: [{cell}] names no netlist under "
                              f"{netlists}")
        for k, v in opts.items():
            if k not in OPTIONS:
                raise ChoiceError(f"{path}: [{cell}] unknown option '{k}' "
                                  f"(known: {', '.join(sorted(OPTIONS))})")
            if not isinstance(v, OPTIONS[k]):
                raise ChoiceError(f"{path}: [{cell}] {k} must be a "
                                  f"{OPTIONS[k].__name__}")
    return data


def for_cell(name: str) -> dict:
    return dict(load().get(name, {}))
