"""Characterisation on extracted netlists: every cell with logic, at the
typical and the slow corner (one ngspice session each, in parallel), works
after extraction; its outputs, cycle by cycle, are what the committed
Verilog model gives for the same vectors (Icarus); each output pin's
clock-to-output arcs, cell_rise and cell_fall, are within 10 % of the
committed characterisation table the Liberty is made of.  Damaged copies fail: AND2 with input A's rails crossed (the function
check), MUX2 with its inputs A and B exchanged (the Verilog comparison: an
asymmetric cell), INV/BUF with one latch gate cut (the hold check), and a
table entry halved (the arc check); the same three damages at the slow
corner alone fail there while the typical corner passes; on synthetic arcs, one arc of one cell
at one corner 0.89x or 1.11x the table's fails there alone, 0.91x and
1.09x pass."""
import json
from concurrent.futures import ProcessPoolExecutor

import pytest

from zadiab import cdl, functions
from zadiab.char import bench, coupling, equiv, liberty, pex, run
from zadiab.library import LIB_TOP, netlist_paths

import damage

CELL = "zadiab_cssal_invbuf_x1"
CUT = CELL + "_latchcut"
CORNERS = ("typ", "slow")
FREQ = 10e6
#: every cell with logic (the row cells without devices have none)
CELLS = [p.stem for p in netlist_paths()
         if cdl.read(p).function in functions.FUNCTIONS]


def _session(args):
    corner, items, pexd, d = args
    return corner, run.corner_session(corner, items, [FREQ], pexd, d / corner,
                                      function=_function)


def _function(b):
    name = CELL if b.cell == CUT else b.cell
    return functions.FUNCTIONS[name.split("_")[2]][1]


#: The tag of the benches damaged at the slow corner alone: at the typical
#: corner the same benches are whole.
SLOW_ONLY = "slowdmg"


def _slow_only_damage(corner: str) -> list:
    """At the slow corner: AND2 with input A's rails crossed, MUX2 with A
    and B exchanged, INV/BUF with a latch gate cut; at the typical corner
    the same benches undamaged (one corner fails while the other passes)."""
    slow = corner == "slow"
    out = [run.make_bench("zadiab_cssal_and2_x1",
                          swap=("A",) if slow else ()),
           run.make_bench("zadiab_cssal_mux2_x1",
                          exchange=(("A", "B"),) if slow else ()),
           run.make_bench(CELL, aggressor=5e-15)]
    if slow:
        out[2].cell = CUT
    for b in out:
        b.tag = SLOW_ONLY
    return out


@pytest.fixture(scope="module")
def sessions(built, tmp_path_factory):
    """corner -> {bench key: CellResult}, and the extracted netlists."""
    out, _ = built
    d = tmp_path_factory.mktemp("char")
    pexd = pex.extract(out / "gds" / f"{LIB_TOP}.gds",
                       sorted(set(CELLS) | {bench.DRIVER}), d / "pex")
    dmg = d / "pex" / f"{CUT}.spice"
    dmg.write_text(damage.latch_cut_pex(pexd[CELL].read_text(), CELL, CUT))
    pexd[CUT] = dmg
    work = []
    for corner in CORNERS:
        items = [run.make_bench(c) for c in CELLS]
        if corner == "typ":
            hold_ok = run.make_bench(CELL, aggressor=5e-15)
            hold_cut = run.make_bench(CELL, aggressor=5e-15)
            hold_cut.cell = CUT
            swapped = run.make_bench("zadiab_cssal_and2_x1", swap=("A",))
            exchanged = run.make_bench("zadiab_cssal_mux2_x1",
                                       exchange=(("A", "B"),))
            # distinct node prefixes for benches of the same cell
            hold_ok.tag, hold_cut.tag = "hold", "holdcut"
            swapped.tag, exchanged.tag = "swapA", "exchAB"
            items += [hold_ok, hold_cut, swapped, exchanged]
        items += _slow_only_damage(corner)
        work.append((corner, items, pexd, d / "run"))
    res = {}
    with ProcessPoolExecutor(len(work)) as ex:
        for corner, r in ex.map(_session, work):
            res[corner] = r[run.fname(corner, FREQ)]
    res["pex"] = pexd
    return res


@pytest.fixture(scope="module")
def results(sessions):
    """The typical corner's results (and the extracted netlists)."""
    return dict(sessions["typ"], pex=sessions["pex"])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_cell_works_after_extraction(sessions, cell, corner):
    r = sessions[corner][cell]
    assert r.fails == [], r.fails
    assert (r.e_cut > 0).all()
    # every pin's arcs, per edge (the tie's Y never falls, its Y_N never
    # rises: a constant has one value)
    edges = ("rise", "fall") if r.inputs else ()
    for pin in ("Y", "Y_N"):
        a = r.arcs[pin]
        for e in edges:
            assert a[f"cell_{e}"] > 0 and a[f"{e}_transition"] > 0, (pin, e)
            assert a[f"{e}_energy"] > 0, (pin, e)
    # the same cycles seen from either pin (docs: Definitions)
    y, yn = r.arcs["Y"], r.arcs["Y_N"]
    assert (y["cell_rise"], y["rise_energy"]) == (yn["cell_fall"],
                                                  yn["fall_energy"])
    assert 0 <= r.ned < 1 and r.nsd >= 0
    # every input vector was seen, each cycle in a valid dual-rail state
    assert len(set(r.vectors)) == 2 ** len(r.inputs)
    assert None not in r.outputs
    assert all(c > 0 for c in r.cin.values())


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_extracted_cell_agrees_with_its_verilog_model(sessions, cell, corner):
    r = sessions[corner][cell]
    diff = equiv.compare(equiv._cell(cell), r.vectors, r.outputs)
    assert diff == [], diff[:5]


def test_exchanged_inputs_of_an_asymmetric_cell_disagree_with_the_model(
        sessions):
    r = sessions["typ"]["exchAB:zadiab_cssal_mux2_x1"]
    assert equiv.compare(equiv._cell("zadiab_cssal_mux2_x1"), r.vectors,
                         r.outputs) != []


@pytest.mark.parametrize("corner", CORNERS)
def test_every_arc_resimulates_within_10_percent_of_the_table(sessions,
                                                              corner):
    table = json.loads(liberty.TABLE.read_text())
    assert set(CELLS) <= set(table[corner]), "cells missing from the table"
    assert liberty.arc_errors(table, sessions[corner], corner) == []


def test_a_halved_table_entry_fails_the_arc_check(sessions):
    table = json.loads(liberty.TABLE.read_text())
    table["slow"]["zadiab_cssal_mux2_x1"]["arcs"]["Y_N"]["cell_fall"] /= 2
    bad = liberty.arc_errors(table, sessions["slow"], "slow")
    assert [b[:3] for b in bad] == [("zadiab_cssal_mux2_x1", "Y_N",
                                     "cell_fall")]


def test_one_arc_for_both_edges_fails_the_arc_check(sessions):
    """The 2N-2N2P AND2's rails differ (a pull-down of two series
    transistors on one side, two parallel ones on the other): a table that
    gives Y's fall its rise's delay fails."""
    table = json.loads(liberty.TABLE.read_text())
    arc = table["typ"]["zadiab_2n2n2p_and2_x1"]["arcs"]["Y"]
    arc["cell_fall"] = arc["cell_rise"]
    bad = liberty.arc_errors(table, sessions["typ"], "typ")
    assert [b[:3] for b in bad] == [("zadiab_2n2n2p_and2_x1", "Y",
                                     "cell_fall")]


def _arc_tables(cells=("c_a", "c_b"), corners=("typ", "slow")):
    """A synthetic table and re-simulated arcs that agree exactly: every
    arc 2.0 ns (table) and 2.0e-9 s (simulated)."""
    from types import SimpleNamespace
    arcs = {p: {a: 2.0 for a in ("cell_rise", "cell_fall")}
            for p in liberty.OUTPUTS}
    table = {c: {cell: {"arcs": json.loads(json.dumps(arcs))}
                 for cell in cells} for c in corners}
    sims = {c: {cell: SimpleNamespace(arcs={p: {a: v * 1e-9 for a, v in
                                               d.items()}
                                            for p, d in arcs.items()})
                for cell in cells} for c in corners}
    return table, sims


@pytest.mark.parametrize("factor,fails", [
    (1 - 1.1 * liberty.ARC_TOL, True), (1 + 1.1 * liberty.ARC_TOL, True),
    (1 - 0.9 * liberty.ARC_TOL, False), (1 + 0.9 * liberty.ARC_TOL, False)],
    ids=["0.89x", "1.11x", "0.91x", "1.09x"])
def test_one_arc_just_past_the_arc_tolerance_fails(factor, fails):
    table, sims = _arc_tables()
    sims["typ"]["c_b"].arcs["Y_N"]["cell_rise"] *= factor
    assert liberty.arc_errors(table, sims["typ"], "typ") == (
        [("c_b", "Y_N", "cell_rise", 2.0, round(2.0 * factor, 4))]
        if fails else [])


def test_one_corner_of_one_cell_off_fails_there_alone():
    table, sims = _arc_tables()
    sims["slow"]["c_a"].arcs["Y"]["cell_fall"] *= 1 + 1.1 * liberty.ARC_TOL
    assert liberty.arc_errors(table, sims["typ"], "typ") == []
    assert [b[:3] for b in liberty.arc_errors(table, sims["slow"],
                                              "slow")] == \
        [("c_a", "Y", "cell_fall")]


def test_latch_holds_against_a_kick(results):
    assert results["hold:" + CELL].hold == []


def test_cut_latch_gate_fails_the_hold_check(results):
    assert results["holdcut:" + CUT].hold != []


def test_crossed_input_rails_fail_the_function_check(results):
    assert results["swapA:zadiab_cssal_and2_x1"].fails != []


def test_each_damage_at_the_slow_corner_alone_fails_there(sessions):
    """The function, hold and Verilog-model checks each fail at the slow
    corner, where the bench is damaged, and pass at the typical corner on
    the same bench undamaged."""
    and2, mux2 = (f"{SLOW_ONLY}:zadiab_cssal_{c}_x1" for c in ("and2",
                                                              "mux2"))
    typ, slow = sessions["typ"], sessions["slow"]
    assert typ[and2].fails == [] and slow[and2].fails != []
    model = equiv._cell("zadiab_cssal_mux2_x1")
    assert equiv.compare(model, typ[mux2].vectors, typ[mux2].outputs) == []
    assert equiv.compare(model, slow[mux2].vectors, slow[mux2].outputs) != []
    assert typ[f"{SLOW_ONLY}:{CELL}"].hold == []
    assert slow[f"{SLOW_ONLY}:{CUT}"].hold != []


def _all_benches():
    from zadiab import cdl
    from zadiab.library import netlist_paths
    for p in netlist_paths():
        c = cdl.read(p)
        if c.function in functions.FUNCTIONS:
            yield c.name


@pytest.mark.parametrize("cell", list(_all_benches()))
def test_every_bench_makes_every_ordered_pair_of_vectors(cell):
    b = run.make_bench(cell)
    assert bench.missing_pairs(len(b.inputs), b.vectors) == set()


def test_a_sequence_without_its_closing_pair_fails_the_pair_check():
    # the old bench: the first vector repeated, the closing pair dropped
    base = bench.de_bruijn_pairs(2)
    old = [base[0]] + base
    assert bench.missing_pairs(2, old) == {(base[-1], base[0])}


def _coupling_rows():
    import csv
    from zadiab.char.security import COUPLING_CSV
    with open(COUPLING_CSV, newline="") as f:
        return list(csv.DictReader(f))


@pytest.mark.parametrize("cell", [c for c in CELLS if coupling.twins(
    cdl.read(next(p for p in netlist_paths() if p.stem == c)))])
def test_twin_coupling_verdicts_are_the_reported_ones(results, cell):
    """The twin-coupling check on this build's extraction gives, pair by
    pair, the verdict reports/coupling.csv states, and every required cell
    that fails it is a row of the shortfalls list: a layout that loses its
    balance cannot hide in a stale report."""
    from zadiab import shortfalls
    c = cdl.read(next(p for p in netlist_paths() if p.stem == cell))
    pairs = coupling.twins(c)
    bad = {(o.a, o.b) for o in coupling.check(
        results["pex"][cell], pairs, coupling.partners(c, pairs))}
    got = {tuple(r["pair"].split("/")): r["balanced"] == "yes"
           for r in _coupling_rows() if r["cell"] == cell}
    assert got == {p: p not in bad for p in pairs}
    listed = any(f"`{cell}`" in r[0] and "Twin coupling" in r[0]
                 for r in shortfalls.coupling())
    assert listed == (bool(bad) and coupling.required(c))
