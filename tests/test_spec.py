"""docs/specification.md states every limit once, with the code that holds
it: each row's value is the code's; a damaged table (a value one step off)
fails the comparison."""
import importlib
import re
from pathlib import Path

import pytest

DOC = Path(__file__).resolve().parent.parent / "docs" / "specification.md"
ROW = re.compile(r"^\| (?P<name>[^|]+?) \| (?P<value>[0-9.]+)(?: ?(?:fF|%|"
                 r"x|ns|steps|s))? \| `(?P<mod>[\w.]+): (?P<expr>[^`]+)` \|")


def rows(text: str) -> list:
    return [m.groupdict() for m in map(ROW.match, text.splitlines()) if m]


def mismatches(text: str) -> list:
    bad = []
    for r in rows(text):
        mod = importlib.import_module(r["mod"])
        got = eval(r["expr"], vars(mod))  # noqa: S307 (our own table)
        if abs(float(got) - float(r["value"])) > 1e-9 * max(1, abs(got)):
            bad.append((r["name"], r["value"], got))
    return bad


def test_every_limit_is_the_codes():
    assert len(rows(DOC.read_text())) >= 7
    assert mismatches(DOC.read_text()) == []


@pytest.mark.parametrize("old,new", [("| 0.02 |", "| 0.021 |"),
                                     ("| 0.05 fF |", "| 0.049 fF |"),
                                     ("| 1315000 steps |",
                                      "| 1315001 steps |")])
def test_a_value_off_fails(old, new):
    text = DOC.read_text()
    assert old in text
    assert mismatches(text.replace(old, new, 1))
