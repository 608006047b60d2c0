"""The synthesiser's own promises: deterministic output, what it draws."""
import os
import subprocess
import sys

import pytest

from zadiab.arch import SITE_W, TRACK, arch
from zadiab.library import ROOT

CELL = "zadiab_cssal_invbuf_x1"


def test_two_runs_give_identical_gds(tmp_path):
    """Byte-identical GDS, and the same search-step count (the build's
    limit, reports/build.csv), from two processes with different hash
    seeds."""
    outs, steps = [], []
    for seed in ("1", "2"):
        d = tmp_path / seed
        env = dict(os.environ, PYTHONHASHSEED=seed)
        steps.append(subprocess.run(
            [sys.executable, "-c", "import sys; from pathlib import Path; "
             "from zadiab import library; print(library.build([sys.argv[1]], "
             "out=Path(sys.argv[2]), quiet=True)[0].geo.steps)", CELL,
             str(d)], cwd=ROOT, env=env, check=True, capture_output=True,
            text=True).stdout.strip())
        outs.append((d / "gds" / f"{CELL}.gds").read_bytes())
    assert outs[0] == outs[1]
    assert int(steps[0]) > 0 and steps[0] == steps[1]


def _counted(monkeypatch, name, forget=False):
    """Synthesise one cell, recording the steps of every routing tried;
    with ``forget``, failures reach the synthesiser without their steps
    (as the router's minimum-area failure once did)."""
    from zadiab import cdl, synth, template
    from zadiab.library import netlist_paths
    from zadiab.synth import RouteError
    tries, build = [], synth.build

    def counting(*a, **k):
        try:
            geo = build(*a, **k)
        except RouteError as e:
            tries.append(("failed", e.steps))
            if forget:
                raise RouteError(str(e)) from None
            raise
        tries.append(("routed", geo.routed.steps))
        return geo
    monkeypatch.setattr(synth, "build", counting)
    c = cdl.read(netlist_paths([name])[0])
    return synth.synthesize(c, template.load()), tries


def test_step_count_includes_every_failed_try(monkeypatch):
    """ECRL cannot route its twins mirrored: the placements and levels it
    fails at are counted with the one that routes, each once."""
    geo, tries = _counted(monkeypatch, "zadiab_ecrl_invbuf_x1")
    assert [k for k, _ in tries].count("failed") > 0
    assert tries[-1][0] == "routed" and geo.routed.level < 3
    assert geo.steps == sum(n for _, n in tries)
    assert geo.steps > geo.routed.steps > 0


def test_failures_that_lose_their_steps_fall_short(monkeypatch):
    """Damaged copy: failures raised without their steps leave the count
    short of the steps the tries spent."""
    geo, tries = _counted(monkeypatch, "zadiab_ecrl_invbuf_x1", forget=True)
    assert geo.steps == tries[-1][1] < sum(n for _, n in tries)


def test_cells_sit_on_the_site_grid(built):
    _, cells = built
    for b in cells:
        n = b.geo.width / SITE_W
        assert abs(n - round(n)) < 1e-6, b.name
        assert b.geo.height == pytest.approx(arch().height)


def test_gates_are_straight_rectangles(built):
    _, cells = built
    for b in cells:
        for g in b.geo.nstrip.gates + b.geo.pstrip.gates:
            assert g.finger.l == pytest.approx(0.45)
        # every GatPoly shape is one rectangle per gate
        n_gates = len(b.geo.nstrip.gates) + len(b.geo.pstrip.gates)
        assert len(b.geo.shapes["GatPoly"]) == n_gates, b.name


def test_bad_netlist_stops_the_build_cleanly(tmp_path):
    """A malformed netlist: a clear error naming file:line, exit 1."""
    from zadiab import cdl
    bad = tmp_path / "zadiab_cssal_bad_x1.cdl"
    bad.write_text(".SUBCKT zadiab_cssal_bad_x1 A VSS VNW\n"
                   "*.PININFO A:I VSS:B VNW:B\n"
                   "MN1 A A VSS VSS sg13_hv_nmos\n.ENDS\n")
    with pytest.raises(cdl.CDLError, match=f"{bad}:3: .*no role="):
        cdl.read(bad)


def _placed(name, i=0):
    from zadiab import cdl, template
    from zadiab.library import netlist_paths
    from zadiab.synth import CLOCK_PINS
    from zadiab.synth.place import fingers_of, placements
    cell = cdl.read(netlist_paths([name])[0])
    fingers = fingers_of(cell, cdl.sizes(cell, template.load()))
    ns, ps = list(placements(cell, fingers))[i]
    inputs = {p for p, d in cell.pininfo.items() if d == "I"} - \
        set(CLOCK_PINS)
    return cell, ns, ps, inputs


def _shapes(geo):
    return {k: sorted(v) for k, v in geo.routed.shapes.items()}


def test_kept_fixed_part_routes_as_drawn_afresh():
    """The rails, pair and clock branches a router draws before it reads
    a net order are kept per placement and restored for the next level:
    the routing is the same as drawn from nothing."""
    from zadiab.synth import CLOCK_PINS, build
    cell, ns, ps, inputs = _placed("zadiab_cssal_and2_x1")
    kept = {}
    b3 = build(cell.name, ns, ps, cell.ports, set(CLOCK_PINS),
               pair_outputs=3, inputs=inputs, fixed_cache=kept)
    assert kept[(2, False, False)] and \
        not isinstance(kept[(2, False, False)], str)
    again = build(cell.name, ns, ps, cell.ports, set(CLOCK_PINS),
                  pair_outputs=3, inputs=inputs, fixed_cache=kept)
    fresh = build(cell.name, ns, ps, cell.ports, set(CLOCK_PINS),
                  pair_outputs=3, inputs=inputs)
    assert _shapes(again) == _shapes(fresh) == _shapes(b3)


def test_twin_routed_freely_is_not_mirrored_into_pieces():
    """AND2's M is routed freely in its first placement; its twin MB must
    then be routed freely too, not as a 'mirror image' of nothing (which
    left MB in pieces and threw the placement away)."""
    from zadiab.synth import CLOCK_PINS, build
    cell, ns, ps, inputs = _placed("zadiab_cssal_and2_x1")
    geo = build(cell.name, ns, ps, cell.ports, set(CLOCK_PINS),
                pair_outputs=3, inputs=inputs)
    assert geo.routed.level == 3


def test_cells_route_mirrored(built):
    """Every cell with devices but ECRL's INV (whose Y/Y_N pair routes as
    mirror images in none of its placements) routes with every net that
    has a twin as its mirror image (level 3)."""
    out, cells = built
    for b in cells:
        if not b.cell.devices or "_ecrl_" in b.name:
            continue
        assert b.geo.routed.level == 3, b.name


def test_routing_choices_name_their_file(tmp_path):
    """A per-cell routing choice for no cell, or an unknown option, stops
    the build naming templates/routing.toml; the committed file loads."""
    from zadiab.synth import choices
    assert choices.load()          # the committed choices are valid
    (tmp_path / "netlists" / "cssal").mkdir(parents=True)
    (tmp_path / "netlists" / "cssal" / "zadiab_cssal_x_x1.cdl").write_text("")
    t = tmp_path / "templates"
    t.mkdir()
    bad = t / "routing.toml"
    bad.write_text("# choices\n[zadiab_cssal_y_x1]\nquiet_crossings = true\n")
    with pytest.raises(choices.ChoiceError, match=f"{bad}:2: .*names no netl"):
        choices.load(bad)
    bad.write_text("[zadiab_cssal_x_x1]\nfast = true\n")
    with pytest.raises(choices.ChoiceError, match=f"{bad}:2: .*unknown opt"):
        choices.load(bad)
    bad.write_text("[zadiab_cssal_x_x1]\n\nquiet_crossings = 1\n")
    with pytest.raises(choices.ChoiceError, match=f"{bad}:3: .*must be a bo"):
        choices.load(bad)


def test_twins_by_devices():
    """XOR2 x1's internal nodes S1 and S2 stand in for each other (S1
    conducts when B = 1, S2 when B = 0): its A and A_N are each their own
    twin so that S1 and S2 are twins, every device has a mirror twin, and
    the placement gives S1 and S2 mirrored diffusion.  Cells whose X <->
    X_N pairing already gives every net one twin keep it (XOR2 x2's S1 and
    S2 are each their own mirror image)."""
    from zadiab import cdl, template
    from zadiab.library import netlist_paths
    from zadiab.synth.place import fingers_of, mirror_map, twin_nets
    tpl = template.load()
    c = cdl.read(netlist_paths(["zadiab_cssal_xor2_x1"])[0])
    tw = twin_nets(c, fingers_of(c, cdl.sizes(c, tpl)))
    assert (tw["S1"], tw["A"], tw["A_N"], tw["B"], tw["Y"]) == \
        ("S2", "A", "A_N", "B_N", "Y_N")
    cell, ns, ps, _ = _placed("zadiab_cssal_xor2_x1")
    for strip in (ns, ps):
        for d in strip.diffs:
            m = next(e for e in strip.diffs
                     if abs(e.x0 + d.x1) < 1e-6 and abs(e.x1 + d.x0) < 1e-6)
            assert m.net == tw[d.net], (d, m)
            assert m.contacted == d.contacted
    c2 = cdl.read(netlist_paths(["zadiab_cssal_xor2_x2"])[0])
    tw2 = twin_nets(c2, fingers_of(c2, cdl.sizes(c2, tpl)))
    assert (tw2["S1"], tw2["S2"], tw2["A"]) == ("S1", "S2", "A_N")
    c3 = cdl.read(netlist_paths(["zadiab_cssal_invbuf_x1"])[0])
    assert twin_nets(c3, fingers_of(c3, cdl.sizes(c3, tpl))) == \
        mirror_map(c3.nets)


def test_crossing_unit_mirrors_all_but_the_twist():
    """With crossing units (XOR2 x1's choice), Y and Y_N are each other's
    mirror image, pins included, but for the twist between the two via
    pads beside the axis: every shape of one that is not the mirror of a
    shape of the other lies within that span and on the unit's two
    tracks."""
    from zadiab import cdl, template
    from zadiab.library import netlist_paths
    from zadiab.synth import synthesize
    c = cdl.read(netlist_paths(["zadiab_cssal_xor2_x1"])[0])
    g = synthesize(c, template.load())
    assert g.routed.level == 3
    W = g.width
    sh = {}
    for lay, lst in g.routed.shapes.items():
        for n, r in lst:
            sh.setdefault(n, set()).add((lay, round(r.x0, 3), round(r.y0, 3),
                                         round(r.x1, 3), round(r.y1, 3)))

    def mirror(s):
        return {(lay, round(W - x1, 3), y0, round(W - x0, 3), y1)
                for lay, x0, y0, x1, y1 in s}
    odd = (sh["Y"] - mirror(sh["Y_N"])) | (sh["Y_N"] - mirror(sh["Y"]))
    assert odd, "the twist is drawn"
    xs = [v for _, x0, _, x1, _ in odd for v in (x0, x1)]
    ys = {round((y0 + y1) / 2, 2) for _, _, y0, _, y1 in odd}
    assert W - max(xs) == pytest.approx(min(xs), abs=1e-3)   # centred
    assert max(xs) - min(xs) < 5 * SITE_W
    assert max(ys) - min(ys) <= 2 * TRACK + 1e-6
    py, pn = g.pins["Y"][1], g.pins["Y_N"][1]
    assert (round(W - py.x1, 3), py.y0) == (round(pn.x0, 3), pn.y0)
