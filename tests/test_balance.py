"""Every netlist's evaluation network is charge-balanced at switch level
(zadiab.balance): the same internal charge for every input pattern, equal
terminals on Y and Y_N, equal gate loads on each input pair, a Dischg
pull-down on every internal node, as many pull-downs on the nodes charged
and the same number of falling input gates on the held high output in
every pattern (the hold rule).  Damaged
copies fail: AND2 without its balancing branch (the network before
balancing), AND2 with the Dischg pull-down of its balancing node removed,
the AND3 whose balancing branch is the network's mirror image
(tests/cases/balance/), and AND3 with one falling gate more, or one
fewer, on the high output in one pattern, or one pull-down more or fewer
on a node charged in some patterns."""
import re
from pathlib import Path

import pytest

from zadiab import balance, cdl
from zadiab.library import netlist_paths

CASES = Path(__file__).resolve().parent / "cases" / "balance"


@pytest.mark.parametrize("path", [p for p in netlist_paths() if
                                  cdl.read(p).style in balance.BALANCED_STYLES],
                         ids=lambda p: p.stem)
def test_netlist_is_balanced(path):
    assert balance.check(cdl.read(path)) == []


def test_2n2n2p_and2_is_found_unbalanced():
    """The check on a style that is not balanced by design: 2N-2N2P AND2
    charges its series node M for one pattern only (A=1, B=0)."""
    src = next(p for p in netlist_paths() if p.stem == "zadiab_2n2n2p_and2_x1")
    bad = balance.check(cdl.read(src))
    assert any(b.startswith("nodes:") and "10=2" in b for b in bad)


def _and2_without(tmp_path, drop):
    src = next(p for p in netlist_paths() if p.stem == "zadiab_cssal_and2_x1")
    lines = [ln for ln in src.read_text().splitlines()
             if not (ln.startswith("M") and drop(ln.split()))]
    bad = tmp_path / src.name
    bad.write_text("\n".join(lines) + "\n")
    return cdl.read(bad)


def test_and2_without_its_balancing_branch_fails(tmp_path):
    c = _and2_without(tmp_path, lambda t: "MB" in t[1:4] or
                      {"role=balance", "role=dummy"} & set(t))
    bad = balance.check(c)
    assert any(b.startswith("nodes:") for b in bad)
    assert any(b.startswith("outputs:") for b in bad)


def test_balancing_node_without_dischg_fails(tmp_path):
    c = _and2_without(tmp_path, lambda t: t[1] == "MB" and t[2] == "DISCHG")
    assert any(b.startswith("dischg: internal node MB") for b in
               balance.check(c))


def _and3():
    return next(p for p in netlist_paths() if p.stem == "zadiab_cssal_and3_x1")


def _hold_counts(cell):
    return {"".join(map(str, k)): sum(v.values())
            for k, v in balance.hold_profile(cell).items()}


def _hold_line(bad):
    lines = [b for b in bad if b.startswith("hold:")]
    assert len(lines) == 1, bad
    return lines[0]


def test_and3_has_one_falling_gate_on_the_high_output():
    """AND3: in every pattern exactly one input device with a high gate
    (A or A_N) has a terminal on the held high output; the B_N device of D3
    (on M1, joined to Y_N when A is 1) does not count: it touches no
    output."""
    c = cdl.read(_and3())
    assert set(_hold_counts(c).values()) == {1}
    prof = balance.hold_profile(c)
    assert prof[(1, 0, 0)] == {"MN10": 1}
    assert prof[(0, 1, 1)] == {"MN19": 1}
    assert prof[(1, 1, 1)] == {"MN18": 1}
    assert balance.check(c) == []


def test_mirror_image_and3_fails_the_hold_rule_only():
    """The AND3 balanced by the network's mirror image: every other rule
    holds, the hold rule names the B_N device MN21 on Y_N."""
    c = cdl.read(CASES / "zadiab_cssal_and3_x1.cdl")
    bad = balance.check(c)
    assert len(bad) == 1
    line = _hold_line(bad)
    for part in ("000=2 (MN19 MN21)", "001=2 (MN19 MN21)", "010=1 (MN19)",
                 "011=1 (MN19)", "100=2 (MN10 MN21)", "101=2 (MN10 MN21)",
                 "110=1 (MN10)", "111=1 (MN18)"):
        assert part in line


def _and3_edited(tmp_path, drop=(), add=()):
    src = _and3()
    # mirror= pairs the layout's halves; the balance check does not read it
    lines = [re.sub(r" mirror=\S+", "", ln)
             for ln in src.read_text().splitlines()
             if not (ln.startswith("M") and ln.split()[0] in drop)]
    at = lines.index(".ENDS")
    lines[at:at] = list(add)
    out = tmp_path / src.name
    out.write_text("\n".join(lines) + "\n")
    return cdl.read(out)


def test_one_falling_gate_more_in_one_pattern_fails(tmp_path):
    """A C device from Y to a node of its own: for 111 (Y high, C high)
    the high output carries two falling gates, in every other pattern
    one."""
    c = _and3_edited(tmp_path, add=[
        "MN29 Y C D9 VSS sg13_hv_nmos role=balance",
        "MN30 D9 DISCHG VSS VSS sg13_hv_nmos role=ndischg"])
    counts = _hold_counts(c)
    assert counts["111"] == 2
    assert {v for k, v in counts.items() if k != "111"} == {1}
    assert "111=2 (MN18 MN29)" in _hold_line(balance.check(c))


def test_one_falling_gate_fewer_in_one_pattern_fails(tmp_path):
    """Without MN18 (Y to D1 through A) the high output carries no
    falling gate for 111, one in every other pattern."""
    c = _and3_edited(tmp_path, drop=("MN18",))
    counts = _hold_counts(c)
    assert counts["111"] == 0
    assert {v for k, v in counts.items() if k != "111"} == {1}
    assert "111=0 ()" in _hold_line(balance.check(c))


def _pulldown_line(bad):
    lines = [b for b in bad if b.startswith("pulldowns:")]
    assert len(lines) == 1, bad
    return lines[0]


def test_and3_charges_two_pulled_down_nodes_in_every_pattern():
    c = cdl.read(_and3())
    assert set(balance.pulldown_profile(c).values()) == {2}


def test_one_pulldown_more_in_some_patterns_fails(tmp_path):
    """A second pull-down on D3 (charged when A is 1 and B is 0): three
    pull-downs on the charged nodes for 100 and 101, two otherwise."""
    c = _and3_edited(tmp_path, add=[
        "MN29 D3 DISCHG VSS VSS sg13_hv_nmos role=ndischg"])
    line = _pulldown_line(balance.check(c))
    assert "100=3" in line and "101=3" in line and "000=2" in line


def test_one_pulldown_fewer_in_some_patterns_fails(tmp_path):
    c = _and3_edited(tmp_path, drop=("MN26",))
    bad = balance.check(c)
    line = _pulldown_line(bad)
    assert "100=1" in line and "101=1" in line and "110=2" in line
    assert "dischg: internal node D3 has no Dischg pull-down" in bad
