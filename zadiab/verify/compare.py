"""The committed views and report against the independent bench.

Every entry the committed Liberty files hold for a cell (its function:
``ff`` next_state and which output is IQ/IQN; per output pin Y and Y_N the
``rising_edge`` timing tables cell_rise, cell_fall, rise_transition,
fall_transition and the internal power rise_power, fall_power; every input
rail's and clock pin's capacitance) and every security figure of
reports/security.csv (mean, min and max energy, NED, NSD, peak VPC
current; 10 MHz) and every per-input, per-transition figure of
reports/transitions.csv (mean energy and peak VPC current over the cycles
in which an input made each of its four transitions; typ, 10 MHz) is set
beside the bench's own figure.  An entry passes when the two differ by at
most TOLERANCES' relative part of the bench's figure or by its absolute
part, whichever is larger; the committed energies must also be in order
(min <= mean <= max).

Internal power: an output pin's own ``internal_power`` group (related to
VPC) where it has one, else the VPC pin's, which then stands for both
outputs.
"""
from __future__ import annotations

import csv
import re
from dataclasses import dataclass
from pathlib import Path

from . import liberty

#: kind of entry -> (relative, absolute) tolerance; units: ns, pF, pJ,
#: fJ, uA, or none (NED, NSD).
TOLERANCES = {
    "delay": (0.10, 0.0),          # cell_rise, cell_fall
    "transition": (0.10, 0.0),     # rise_transition, fall_transition
    "internal_power": (0.10, 0.0),  # rise_power, fall_power
    "capacitance": (0.10, 0.0),    # input rails and clock pins
    "energy": (0.10, 0.0),         # mean, min and max energy
    "ned": (0.25, 0.003),
    "nsd": (0.25, 0.001),
    "peak": (0.10, 0.0),           # peak VPC current
}
TIMING = {"cell_rise": "delay", "cell_fall": "delay",
          "rise_transition": "transition", "fall_transition": "transition"}
POWER = ("rise_power", "fall_power")
SECURITY = {"mean_e_fj": "energy", "min_e_fj": "energy",
            "max_e_fj": "energy", "ned": "ned", "nsd": "nsd",
            "peak_vpc_ua": "peak"}
#: The columns of reports/transitions.csv compared, and their tolerances.
TRANSITION_FIGURES = {"mean_e_fj": "energy", "peak_vpc_ua": "peak"}
#: The corners reports/transitions.csv holds (reports/security.md, "Per
#: input and transition": typical, 10 MHz).
TRANSITION_CORNERS = ("typ",)
TRANSITION_NAMES = ("0->0", "0->1", "1->0", "1->1")
OUTPUTS = ("Y", "Y_N")
CLOCKS = ("VPC", "DISCHG", "EVAL", "CX")
PASS, FAIL, UNDEFINED = "pass", "fail", "undefined"


@dataclass
class Row:
    cell: str
    corner: str
    entry: str
    committed: object
    independent: object
    verdict: str
    source: str

    @property
    def ratio(self):
        try:
            return float(self.committed) / float(self.independent)
        except (TypeError, ValueError, ZeroDivisionError):
            return None


def within(kind: str, committed: float, independent: float) -> bool:
    rel, ab = TOLERANCES[kind]
    return abs(committed - independent) <= max(rel * abs(independent), ab)


def _number(kind, cell, corner, entry, c, x, source) -> Row:
    if x is None:
        return Row(cell, corner, entry, c, None, UNDEFINED, source)
    if c is None:
        return Row(cell, corner, entry, None, x, FAIL, source)
    return Row(cell, corner, entry, c, x,
               PASS if within(kind, c, x) else FAIL, source)


_EXPR = re.compile(r"^[\sA-Za-z0-9_()!&|'*+^]*$")


def next_state(expr: str, names: tuple, bits: tuple) -> int:
    """A Liberty function (!, ', &, *, |, +, ^, parentheses, 0, 1) of the
    named inputs."""
    if not _EXPR.match(expr):
        raise liberty.LibertyError(f"cannot read the function {expr!r}")
    env = dict(zip(names, bits))
    py = re.sub(r"([A-Za-z_][A-Za-z0-9_]*|[01])\s*'", r"(not \1)", expr)
    py = (py.replace("!", " not ").replace("&", " and ").replace("*", " and ")
          .replace("|", " or ").replace("+", " or ").replace("^", " != "))
    for w in set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", py)):
        if w not in ("not", "and", "or") and w not in env:
            raise liberty.LibertyError(f"{expr!r}: unknown pin {w}")
    return int(bool(eval(py, {"__builtins__": {}}, env)))  # noqa: S307


def function_row(cell, corner, group, rec, source) -> Row:
    """Y's value in every counted cycle against the ff's next_state and
    which output the Liberty calls IQ."""
    ff = group.one("ff")
    fy = (group.one("pin", "Y") or liberty.Group("", [], 0)).value("function")
    fyn = (group.one("pin", "Y_N") or liberty.Group("", [], 0)).value(
        "function")
    if ff is None or ff.value("next_state") is None:
        return Row(cell, corner, "function", None, None, FAIL, source)
    iq, iqn = ff.args[0], ff.args[1] if len(ff.args) > 1 else None
    expr = ff.value("next_state")
    desc = f"Y={fy}, Y_N={fyn}, next_state={expr}"
    good = 0
    n = len(rec["values"])
    for vec, val in zip(rec["vectors"][1:], rec["values"]):
        want = next_state(expr, tuple(rec["inputs"]), tuple(vec))
        exp = {(iq, iqn): want, (iqn, iq): 1 - want}.get((fy, fyn))
        good += exp is not None and val == exp
    return Row(cell, corner, "function", desc, f"{good}/{n} cycles",
               PASS if good == n and n else FAIL, source)


def _power(group, pin):
    """(rise_power, fall_power) group of an output pin: its own
    internal_power, else the VPC pin's."""
    for owner in (group.one("pin", pin), group.one("pin", "VPC")):
        if owner is None:
            continue
        ip = owner.one("internal_power")
        if ip is not None:
            return ip
    return None


def liberty_rows(corner: str, lib: liberty.Group, results: dict,
                 source: str, cells=None) -> list:
    rows = []
    for cell in sorted(cells or results):
        rec = results[cell]
        g = lib.one("cell", cell)
        if g is None:
            rows.append(Row(cell, corner, "cell", None, "simulated", FAIL,
                            source))
            continue
        rows.append(function_row(cell, corner, g, rec, source))
        for pin in OUTPUTS:
            p = g.one("pin", pin)
            tim = None
            if p is not None:
                tim = next((t for t in p.find("timing")
                            if t.value("timing_type") == "rising_edge"),
                           None)
            for name, kind in TIMING.items():
                c = liberty.scalar(tim, name) if tim else None
                rows.append(_number(kind, cell, corner, f"{pin}.{name}",
                                    c and c[0], rec["pins"][pin][name],
                                    source))
            ip = _power(g, pin)
            for name in POWER:
                c = liberty.scalar(ip, name) if ip else None
                rows.append(_number("internal_power", cell, corner,
                                    f"{pin}.{name}", c and c[0],
                                    rec["pins"][pin][name], source))
        for pin, x in sorted(rec["cin"].items()):
            p = g.one("pin", pin)
            c = p.value("capacitance") if p else None
            rows.append(_number("capacitance", cell, corner,
                                f"{pin}.capacitance",
                                None if c is None else float(c), x, source))
        for pin in CLOCKS:
            p = g.one("pin", pin)
            c = p.value("capacitance") if p else None
            rows.append(_number("capacitance", cell, corner,
                                f"{pin}.capacitance",
                                None if c is None else float(c),
                                rec["cclk"][pin], source))
    return rows


def security_rows(corner: str, table: list, results: dict, source: str,
                  freq_mhz: str = "10", cells=None) -> list:
    rows = []
    by = {(r["cell"], r["corner"], r["frequency_mhz"]): r for r in table}
    for cell in sorted(cells or results):
        rec = results[cell]
        r = by.get((cell, corner, freq_mhz))
        for name, kind in SECURITY.items():
            c = float(r[name]) if r and r.get(name) not in (None, "") \
                else None
            rows.append(_number(kind, cell, corner, name, c, rec[name],
                                source))
        if r:
            lo, mid, hi = (float(r[k]) for k in ("min_e_fj", "mean_e_fj",
                                                 "max_e_fj"))
            ok = lo <= mid <= hi
            rows.append(Row(cell, corner, "energy_order",
                            f"{lo:g} <= {mid:g} <= {hi:g}", "min <= mean <= "
                            "max", PASS if ok else FAIL, source))
    return rows


def transition_rows(corner: str, table: list, results: dict, source: str,
                    freq_mhz: str = "10", cells=None) -> list:
    """Per cell, input and transition: the committed mean energy and peak
    VPC current against the bench's; entries ``<input>.<transition>.
    <figure>`` (A.0->1.mean_e_fj)."""
    rows = []
    by = {(r["cell"], r["corner"], r["frequency_mhz"], r["input"],
           r["transition"]): r for r in table}
    for cell in sorted(cells or results):
        rec = results[cell]
        for a in rec["inputs"]:
            for tr in TRANSITION_NAMES:
                x = rec["transitions"].get(f"{a} {tr}")
                r = by.get((cell, corner, freq_mhz, a, tr))
                for name, kind in TRANSITION_FIGURES.items():
                    c = float(r[name]) if r and r.get(name) not in (
                        None, "") else None
                    rows.append(_number(kind, cell, corner,
                                        f"{a}.{tr}.{name}", c,
                                        None if x is None else x[name],
                                        source))
    return rows


def read_security(path: Path) -> list:
    with open(path, newline="") as f:
        return list(csv.DictReader(f))


def compare(results: dict, lib_paths: dict, security: Path,
            transitions: Path = None,
            security_corners=("typ", "slow")) -> list:
    """results: corner -> cell -> record (``measure.record``); lib_paths:
    corner -> Liberty file; security, transitions: reports/security.csv and
    reports/transitions.csv (the latter next to the former unless given).
    Every comparison row."""
    rows = []
    table = read_security(security)
    transitions = Path(transitions or Path(security).with_name(
        "transitions.csv"))
    trans = read_security(transitions)
    for corner, res in results.items():
        if corner in lib_paths:
            lib, _ = liberty.read(lib_paths[corner])
            rows += liberty_rows(corner, lib, res, Path(lib_paths[corner])
                                 .name)
        if corner in security_corners:
            rows += security_rows(corner, table, res, Path(security).name)
        if corner in TRANSITION_CORNERS:
            rows += transition_rows(corner, trans, res, transitions.name)
    return rows


def failures(rows: list) -> list:
    return [r for r in rows if r.verdict == FAIL]
