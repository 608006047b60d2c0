"""zadiab's QA deck: clean on every cell; each rule fails on a damaged copy."""
import pytest

from zadiab import qa
from zadiab.synth import write_gds

import damage


def test_every_cell_passes_qa(built):
    out, cells = built
    bad = {}
    for b in cells:
        v = qa.check(out / "gds" / f"{b.name}.gds", b.name)
        if v:
            bad[b.name] = v
    assert not bad, bad


@pytest.mark.parametrize("damage_fn, rule", [
    (damage.ring_gap, "ring.n"),
    (damage.asymmetric, "sym.metal1"),
    (damage.l_gate, "gate.rect"),
    (damage.vpc_on_rail, "rail.net"),
    (damage.ring_moved_in, "ring.gate"),
    (damage.ring_thick, "ring.width"),
    (damage.eval_track_cut, "track.clock"),
    (damage.input_on_quiet_track, "track.quiet"),
])
def test_damaged_copy_fails(built, tmp_path, damage_fn, rule):
    _, cells = built
    geo = damage_fn(next(b.geo for b in cells
                         if b.name == "zadiab_cssal_and2_x1"))
    gds = tmp_path / f"{geo.name}.gds"
    write_gds([geo], gds)
    rules = {r for r, _ in qa.check(gds, geo.name)}
    assert rule in rules, rules


# ---- probes one grid step past each limit: the rule fails, and only for
# the one item damaged

def _violations(built, tmp_path, damage_fn, cell="zadiab_cssal_and2_x1"):
    _, cells = built
    geo = damage_fn(next(b.geo for b in cells if b.name == cell))
    gds = tmp_path / f"{geo.name}.gds"
    write_gds([geo], gds)
    return qa.check(gds, geo.name)


def test_ring_one_step_too_close_to_one_gate_fails_ring_gate(built,
                                                           tmp_path):
    v = _violations(built, tmp_path, damage.ring_gate_one_step)
    gate = [m for r, m in v if r == "ring.gate"]
    assert gate == ["1 gate edge(s) closer than 0.55 um to the ring"], v
    assert "ring.width" not in {r for r, _ in v}, v


def test_ring_one_step_thin_fails_ring_width(built, tmp_path):
    v = _violations(built, tmp_path, damage.ring_thin_one_step)
    assert {r for r, _ in v} == {"ring.width"}, v
    assert len(v) == 1, v


def test_ring_one_step_wide_fails_ring_width(built, tmp_path):
    v = _violations(built, tmp_path, damage.ring_wide_one_step)
    assert {r for r, _ in v} == {"ring.width"}, v
    assert len(v) == 1, v


def test_input_run_one_step_long_fails_track_quiet(built, tmp_path):
    from zadiab.arch import QUIET_TRACKS
    from zadiab.rules import area_run, rules
    r = rules()
    v = _violations(built, tmp_path, damage.quiet_run_one_step)
    run = area_run(r.m2_area, r.m2_w) + r.grid
    assert v == [("track.quiet", f"input A runs {run:.3f} um along quiet "
                  f"track {min(QUIET_TRACKS)}")], v


def test_ntap_ring_open_by_one_step_fails_ring_p(built, tmp_path):
    v = _violations(built, tmp_path, damage.ntap_gap_one_step)
    assert "ring.p" in {r for r, _ in v}, v
    assert "ring.n" not in {r for r, _ in v}, v


def test_ptap_ring_open_by_one_step_fails_ring_n(built, tmp_path):
    v = _violations(built, tmp_path, damage.ptap_gap_one_step)
    assert "ring.n" in {r for r, _ in v}, v
    assert "ring.p" not in {r for r, _ in v}, v


def test_one_gate_one_step_long_fails_sym_gate(built, tmp_path):
    v = _violations(built, tmp_path, damage.gate_wide_one_step)
    assert {r for r, _ in v} == {"sym.gate"}, v


def test_one_activ_one_step_long_fails_sym_activ(built, tmp_path):
    v = _violations(built, tmp_path, damage.activ_long_one_step)
    assert {r for r, _ in v} == {"sym.activ"}, v
