"""The coupling check on extracted netlists (zadiab.char.coupling): Y and
Y_N coupled alike to every clock pass, a copy with extra coupling from Y_N
to CX (as an output track beside the CX rail would add) fails; the parser
reads Magic's units."""
from zadiab.char import coupling

BALANCED = """* extracted
.subckt zadiab_cssal_t_x1 A A_N Y Y_N VPC DISCHG EVAL CX VSS VNW
C0 Y VPC 0.070f
C1 Y_N VPC 0.0700f
C2 DISCHG Y 0.58f
C3 Y_N DISCHG 0.6f
C4 Y EVAL 20a
C5 Y_N EVAL 0.02f
C6 CX Y 0.9f
C7 Y_N CX 0.61f
C8 Y_N CX 0.3f
C9 Y Y_N 3.4f
.ends
"""


def test_parser_sums_and_reads_units(tmp_path):
    p = tmp_path / "t.spice"
    p.write_text(BALANCED)
    caps = coupling.capacitances(p)
    assert abs(coupling.to(caps, "Y_N", "CX") - 0.91e-15) < 1e-21
    assert abs(coupling.to(caps, "EVAL", "Y") - 20e-18) < 1e-24


def test_alike_couplings_pass(tmp_path):
    p = tmp_path / "t.spice"
    p.write_text(BALANCED)
    assert coupling.check(p) == []


def test_extra_coupling_to_cx_fails(tmp_path):
    p = tmp_path / "t.spice"
    p.write_text(BALANCED.replace(".ends", "C10 Y_N CX 0.2f\n.ends"))
    bad = coupling.check(p)
    assert [b[0] for b in bad] == ["CX"]
