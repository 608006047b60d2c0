"""The twin-coupling check on extracted netlists (zadiab.char.coupling).

A synthetic extraction whose twins see the same capacitance to every net
passes; damaged copies just past the tolerance fail it, on each side of the
limit (the one twin larger, then the other), for each term of the limit
(the absolute one on small capacitances, the relative one on large ones),
for a junction (diffusion) as well as a wire, and with a single pair off
while every other passes.  Copies just inside the limit pass."""
import pytest

from zadiab import cdl
from zadiab.char import coupling
from zadiab.library import netlist_paths

PAIRS = [("Y", "Y_N"), ("A", "A_N"), ("M", "MB")]

#: Twins alike: every pair has the same capacitance to every other net
#: (small couplings, where the absolute term rules, and large ones, where the
#: relative one does); M and MB have one diffusion each, alike.
BALANCED = """* extracted
.subckt zadiab_cssal_t_x1 A A_N Y Y_N VPC DISCHG EVAL CX VSS VNW
X0 M A Y_N VSS sg13_hv_nmos ad=0.114p pd=0.98u as=0.114p ps=0.98u w=0.6u l=0.45u
X1 MB A Y VSS sg13_hv_nmos ad=0.114p pd=0.98u as=0.114p ps=0.98u w=0.6u l=0.45u
X2 Y A_N M VSS sg13_hv_nmos ad=0.114p pd=0.98u as=0.114p ps=0.98u w=0.6u l=0.45u
X3 Y_N A_N MB VSS sg13_hv_nmos ad=0.114p pd=0.98u as=0.114p ps=0.98u w=0.6u l=0.45u
C0 Y VPC 0.200f
C1 Y_N VPC 0.2000f
C2 DISCHG Y 3.0f
C3 Y_N DISCHG 3.0f
C4 Y EVAL 20a
C5 Y_N EVAL 0.02f
C6 A Y 0.9f
C7 A Y_N 0.9f
C8 A_N Y 0.9f
C9 A_N Y_N 0.9f
C10 Y Y_N 3.4f
C11 M DISCHG 0.5f
C12 MB DISCHG 0.5f
C13 A VSS 2.0f
C14 A_N VSS 2.0f
C15 A VPC 0.2f
C16 A_N VPC 0.1f
C17 A_N VPC 0.1f
.ends
"""


def _write(tmp_path, text):
    p = tmp_path / "t.spice"
    p.write_text(text)
    return p


def _with(text, line):
    return text.replace(".ends", line + "\n.ends")


def test_parser_sums_and_reads_units(tmp_path):
    caps = coupling.capacitances(_write(tmp_path, BALANCED), junctions=False)
    assert abs(coupling.to(caps, "A_N", "VPC") - 0.2e-15) < 1e-21
    assert abs(coupling.to(caps, "EVAL", "Y") - 20e-18) < 1e-24


def test_junctions_count_as_capacitance_to_the_bulk(tmp_path):
    p = _write(tmp_path, BALANCED)
    ca, cp = coupling.junction_caps()["nmos"]
    # M: X0's drain and X2's source, 0.114 um2 and 0.98 um each
    want = 2 * (ca * 0.114e-12 + cp * 0.98e-6)
    got = coupling.to(coupling.capacitances(p), "M", "VSS")
    assert abs(got - want) < 1e-21
    # the kit's zero-bias figures: about 0.86 fF/um2 and 0.025 fF/um
    assert 0.5e-3 < ca < 1.5e-3 and 1e-11 < cp < 5e-11


def test_alike_twins_pass(tmp_path):
    assert coupling.check(_write(tmp_path, BALANCED), PAIRS) == []


def _limit_cases():
    """(name, extra line, fails): just past and just inside each term of
    the limit, with the first twin larger and with the second."""
    small, large = 0.2e-15, 3.0e-15
    out = []
    # absolute term: VPC couples 0.2 fF to each output; 0.05 fF rules
    for who in ("Y", "Y_N"):
        for d, fails in ((coupling.TOL_F * 1.01, True),
                         (coupling.TOL_F * 0.99, False)):
            out.append((f"abs-{who}-{'past' if fails else 'inside'}",
                        f"C99 {who} VPC {d * 1e15:.6f}f", fails))
    # relative term: DISCHG couples 3 fF to each output; 5 % of the larger
    for who in ("Y", "Y_N"):
        for r, fails in ((coupling.TOL_REL * 1.01, True),
                         (coupling.TOL_REL * 0.99, False)):
            d = large * r / (1 - r)          # (C + d) - C = r (C + d)
            out.append((f"rel-{who}-{'past' if fails else 'inside'}",
                        f"C99 {who} DISCHG {d * 1e15:.6f}f", fails))
    assert small < coupling.TOL_F / coupling.TOL_REL < large
    return out


@pytest.mark.parametrize("name,line,fails", _limit_cases(),
                         ids=[c[0] for c in _limit_cases()])
def test_limit_on_each_side_and_each_term(tmp_path, name, line, fails):
    bad = coupling.check(_write(tmp_path, _with(BALANCED, line)), PAIRS)
    assert bool(bad) == fails
    if fails:
        # one pair, one net: the damaged one
        assert [(o.a, o.b) for o in bad] == [("Y", "Y_N")]
        assert len(bad) == 1


def test_one_pair_off_while_every_other_passes(tmp_path):
    # MB's coupling to DISCHG 0.06 fF larger than M's: only M/MB fails
    p = _write(tmp_path, _with(BALANCED, "C99 MB DISCHG 0.06f"))
    bad = coupling.check(p, PAIRS)
    assert [(o.a, o.b, o.net) for o in bad] == [("M", "MB", "DISCHG")]
    assert abs(bad[0].cb - 0.56e-15) < 1e-21


def test_an_unshared_diffusion_fails_on_its_junction(tmp_path):
    ca, cp = coupling.junction_caps()["nmos"]
    per = ca * 0.114e-12 + cp * 0.98e-6          # one terminal's junction
    # MB's diffusion grown just past the absolute limit, then just inside
    for scale, fails in ((1 + 1.01 * coupling.TOL_F / per, True),
                         (1 + 0.99 * coupling.TOL_F / per, False)):
        text = BALANCED.replace(
            "X1 MB A Y VSS sg13_hv_nmos ad=0.114p pd=0.98u",
            f"X1 MB A Y VSS sg13_hv_nmos ad={0.114 * scale:.6f}p "
            f"pd={0.98 * scale:.6f}u")
        bad = coupling.check(_write(tmp_path, text), PAIRS)
        assert [(o.a, o.b, o.net) for o in bad] == \
            ([("M", "MB", "VSS")] if fails else [])


def _cell(name):
    return cdl.read(next(p for p in netlist_paths() if p.stem == name))


@pytest.mark.parametrize("name,inner", [
    ("zadiab_cssal_invbuf_x1", []),
    ("zadiab_cssal_and2_x1", [("M", "MB")]),
    ("zadiab_cssal_xor2_x1", [("S1", "S2")]),
    ("zadiab_cssal_xor3_x1", [("R", "R_N"), ("S1", "S2")]),
])
def test_twins_of_a_netlist(name, inner):
    cell = _cell(name)
    pairs = coupling.twins(cell)
    ins = [(x, x + "_N") for x in sorted({d.g for d in cell.devices}
                                         & set(cell.ports) - {"Y"})
           if x + "_N" in cell.ports]
    assert pairs[0] == ("Y", "Y_N")
    assert sorted(pairs[1:1 + len(ins)]) == ins
    assert pairs[1 + len(ins):] == inner


def test_nodes_that_stand_in_for_each_other_form_one_group():
    # MAJ3: K1, K1_N, KB1, KB1_N are charged in turn: every two alike
    pairs = set(coupling.twins(_cell("zadiab_cssal_maj3_x1")))
    group = ["K1", "K1_N", "KB1", "KB1_N"]
    assert {(a, b) for a in group for b in group if a < b} <= pairs


def test_a_constant_has_no_twins():
    assert coupling.twins(_cell("zadiab_row_tie_x1")) == []


def test_a_pair_that_always_changes_with_another_is_compared_with_its_twin(
        tmp_path):
    # an inverter's Y rises only with A (never with A_N): Y-to-A stands for
    # Y_N-to-A_N; an AND2's Y rises with A or without it: Y-to-A stands for
    # Y_N-to-A
    inv = coupling.partners(_cell("zadiab_cssal_invbuf_x1"),
                            [("Y", "Y_N"), ("A", "A_N")])
    assert inv[("Y", "Y_N")] == {"A": "A_N", "A_N": "A"}
    assert inv[("A", "A_N")] == {"Y": "Y_N", "Y_N": "Y"}
    and2 = _cell("zadiab_cssal_and2_x1")
    assert coupling.partners(and2, coupling.twins(and2))[("Y", "Y_N")] == {}
    # Y couples to A as Y_N to A_N, not as Y_N to A: alike for an
    # inverter, off for an AND2's way of comparing
    text = _with(BALANCED, "C99 Y A 0.3f\nC98 Y_N A_N 0.3f")
    p = _write(tmp_path, text)
    assert coupling.check(p, PAIRS, {("Y", "Y_N"): {"A": "A_N",
                                                    "A_N": "A"},
                                     ("A", "A_N"): {"Y": "Y_N",
                                                    "Y_N": "Y"}}) == []
    assert {(o.a, o.b) for o in coupling.check(p, PAIRS)} == \
        {("Y", "Y_N"), ("A", "A_N")}


def _self_dual(fn, n):
    import itertools
    return all(fn(*(1 - b for b in bits)) == 1 - fn(*bits)
               for bits in itertools.product((0, 1), repeat=n))


def _cssal_cx():
    return sorted(p.stem for p in netlist_paths() if p.parent.name == "cssal"
                  and "_nocx" not in p.stem)


@pytest.mark.parametrize("name", _cssal_cx())
def test_a_mirror_makes_every_input_pair_alike_only_in_a_self_dual_gate(
        name):
    # the halves are net-for-net mirror images with Y <-> Y_N and every
    # input X <-> X_N only if f(not x) = not f(x): the mirror of the
    # network that pulls Y_N down where f = 1 pulls Y down where
    # f(not x) = 1
    from zadiab.functions import FUNCTIONS
    cell = _cell(name)
    ins, fn = FUNCTIONS[cell.function]
    auto, alike, apart = coupling.mirror_twins(cell)
    every = auto and {("Y", "Y_N")} | {(x, x + "_N") for x in ins} <= \
        set(alike)
    assert every == _self_dual(fn, len(ins))
    assert sorted(alike + apart) == sorted(coupling.twins(cell))


@pytest.mark.parametrize("name,auto,apart", [
    ("zadiab_cssal_invbuf_x1", True, []),
    ("zadiab_cssal_and2_x1", False, [("Y", "Y_N"), ("A", "A_N"),
                                     ("B", "B_N"), ("M", "MB")]),
    # XOR2 is its own dual in one input at a time: x1's mirror swaps B/B_N
    # (and S1/S2), x2's swaps A/A_N
    ("zadiab_cssal_xor2_x1", True, [("A", "A_N")]),
    ("zadiab_cssal_xor2_x2", True, [("B", "B_N"), ("S1", "S2")]),
])
def test_what_one_mirror_cannot_make_alike(name, auto, apart):
    got = coupling.mirror_twins(_cell(name))
    assert got[0] == auto
    assert got[2] == apart
