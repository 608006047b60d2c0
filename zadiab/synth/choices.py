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
    from ..template import key_lines
    path = Path(path)
    text = path.read_text()
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        raise ChoiceError(f"{path}: {e}") from None
    lines = key_lines(text)
    netlists = path.parent.parent / "netlists"
    known = {p.stem for p in netlists.glob("*/*.cdl")}
    for cell, opts in data.items():
        at = f"{path}:{lines.get((cell, None)) or lines.get(('', cell), 1)}: "
        if not isinstance(opts, dict):
            raise ChoiceError(f"{at}'{cell}' must be a [section]")
        if cell not in known:
            raise ChoiceError(f"{at}[{cell}] names no netlist under "
                              f"{netlists}")
        for k, v in opts.items():
            at = f"{path}:{lines.get((cell, k), 1)}: "
            if k not in OPTIONS:
                raise ChoiceError(f"{at}[{cell}] unknown option '{k}' "
                                  f"(known: {', '.join(sorted(OPTIONS))})")
            if not isinstance(v, OPTIONS[k]):
                raise ChoiceError(f"{at}[{cell}] {k} must be a "
                                  f"{OPTIONS[k].__name__}")
    return data


def for_cell(name: str) -> dict:
    return dict(load().get(name, {}))
