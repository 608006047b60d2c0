"""docs/gates.md lists every gate with the named tests that probe it just
past its limit: every listed probe is a test of its file, every gate
without one (or without a stated limit) is a row of reports/shortfalls.md,
and every limit of docs/specification.md is a gate there with its value.
Damaged copies of the table fail each of these."""
import ast
from pathlib import Path

import pytest

from zadiab import shortfalls

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "docs" / "specification.md"


def _tests(path: Path) -> set:
    """Names of the test functions of a test file (module level and in
    Test classes), read with ast: nothing is imported or run."""
    tree = ast.parse(path.read_text(), str(path))
    out = set()
    for node in tree.body:
        if isinstance(node, ast.FunctionDef) and node.name.startswith("test"):
            out.add(node.name)
        elif isinstance(node, ast.ClassDef) and node.name.startswith("Test"):
            out |= {f"{node.name}::{n.name}" for n in node.body
                    if isinstance(n, ast.FunctionDef) and
                    n.name.startswith("test")}
    return out


def missing_probes(text: str) -> list:
    """Listed probes that are no test of their file: [(gate, probe)]."""
    cache, bad = {}, []
    for g in shortfalls.gate_rows(text):
        for p in g["probes"]:
            path, _, name = p.partition("::")
            f = ROOT / path
            if f not in cache:
                cache[f] = _tests(f) if f.is_file() else set()
            if name not in cache[f]:
                bad.append((g["gate"], p))
    return bad


def unlisted_gates(text: str, listed: str) -> list:
    """Gates without a probe or a stated limit that the shortfalls list
    (its text) does not hold."""
    return [g["gate"] for g in shortfalls.gate_rows(text)
            if (not g["probes"] or g["limit"] == shortfalls.NO_LIMIT) and
            f": {g['gate']} |" not in listed]


def spec_not_gated(text: str) -> list:
    """Limits of docs/specification.md with no gate of the same name whose
    limit states the same value."""
    import test_spec
    gates = {g["gate"]: g["limit"] for g in shortfalls.gate_rows(text)}
    return [r["name"] for r in test_spec.rows(SPEC.read_text())
            if r["value"] not in gates.get(r["name"], "")]


def _doc():
    return shortfalls.GATES.read_text()


def test_the_table_lists_gates():
    rows = shortfalls.gate_rows(_doc())
    assert len(rows) >= 40
    assert len({g["gate"] for g in rows}) == len(rows), "a gate twice"


def test_every_listed_probe_is_a_test():
    assert missing_probes(_doc()) == []


def test_every_gate_without_a_probe_is_a_shortfall():
    assert unlisted_gates(_doc(), shortfalls.OUT.read_text()) == []


def test_every_specification_limit_is_a_gate():
    assert spec_not_gated(_doc()) == []


def test_a_probe_that_is_no_test_fails():
    old = "test_limit_on_each_side_and_each_term`"
    assert old in _doc()
    bad = missing_probes(_doc().replace(old, "test_no_such_probe`", 1))
    assert bad == [("twin coupling, absolute",
                    "tests/test_coupling.py::test_no_such_probe")]


def test_a_probe_in_a_missing_file_fails():
    bad = missing_probes(_doc().replace("tests/test_shuttle.py::",
                                        "tests/test_nofile.py::", 1))
    assert [g for g, _ in bad] == ["shuttle density per layer"]


@pytest.mark.parametrize("gate", ["routed FA after extraction",
                                  "CSSAL NSD, typ 1 MHz"])
def test_a_gate_stripped_of_its_probes_fails_unless_a_shortfall(gate):
    lines = [line if not line.startswith(f"| {gate} |") else
             line[:line.rindex("|", 0, len(line) - 1)] + "|  |"
             for line in _doc().splitlines()]
    text = "\n".join(lines)
    assert unlisted_gates(text, shortfalls.OUT.read_text()) == [gate]
    # the shortfalls function lists it
    rows = [r for r in _rows(text) if r[0].endswith(f": {gate}")]
    assert [r[2] for r in rows] == ["no probe listed"]


def _rows(text):
    import tempfile
    with tempfile.TemporaryDirectory() as d:
        p = Path(d) / "gates.md"
        p.write_text(text)
        return shortfalls.gate_probes(p)


def test_a_gate_without_a_stated_limit_is_a_shortfall():
    def unstated(text):
        return [r[0] for r in _rows(text)
                if r[0].startswith("Gate without a stated limit")]
    assert unstated(_doc()) == []
    old = "| VPC rail IR drop | <= 1 % of VDD |"
    assert old in _doc()
    assert unstated(_doc().replace(old, "| VPC rail IR drop | "
                                   f"{shortfalls.NO_LIMIT} |")) == \
        ["Gate without a stated limit: VPC rail IR drop"]


def test_a_specification_value_off_in_the_table_fails():
    old = "| twin coupling, absolute | 0.05 fF |"
    assert old in _doc()
    assert spec_not_gated(_doc().replace(old, "| twin coupling, absolute "
                                         "| 0.06 fF |")) == \
        ["twin coupling, absolute"]
