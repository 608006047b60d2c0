"""Characterisation on extracted netlists (a representative subset in one
ngspice session): the cells work after extraction, the energy figures are
sane, and two damaged copies fail - AND2 with input A's rails crossed (the
function check) and INV/BUF with one latch gate cut (the hold check)."""
import pytest

from zadiab import functions
from zadiab.char import bench, coupling, pex, run
from zadiab.library import LIB_TOP

import damage

CELL = "zadiab_cssal_invbuf_x1"
CUT = CELL + "_latchcut"
SUBSET = ["zadiab_cssal_invbuf_x1", "zadiab_cssal_invbuf_nocx_x1",
          "zadiab_cssal_and2_x1", "zadiab_cssal_xor2_x1"]


@pytest.fixture(scope="module")
def results(built, tmp_path_factory):
    out, _ = built
    d = tmp_path_factory.mktemp("char")
    pexd = pex.extract(out / "gds" / f"{LIB_TOP}.gds",
                       sorted(set(SUBSET) | {bench.DRIVER}), d / "pex")
    dmg = d / "pex" / f"{CUT}.spice"
    dmg.write_text(damage.latch_cut_pex(pexd[CELL].read_text(), CELL, CUT))
    pexd[CUT] = dmg
    benches = [run.make_bench(c) for c in SUBSET]
    hold_ok = run.make_bench(CELL, aggressor=5e-15)
    hold_ok.cell = CELL
    hold_cut = run.make_bench(CELL, aggressor=5e-15)
    hold_cut.cell = CUT
    swapped = run.make_bench("zadiab_cssal_and2_x1", swap=("A",))
    # distinct node prefixes: the hold and damaged benches get own names
    hold_ok.tag, hold_cut.tag, swapped.tag = "hold", "holdcut", "swapA"

    def function(b):
        name = CELL if b.cell == CUT else b.cell
        return functions.FUNCTIONS[name.split("_")[2]][1]
    items = benches + [hold_ok, hold_cut, swapped]
    res = run.corner_session("typ", items, [10e6], pexd, d / "run",
                             function=function)
    out = res["typ_10MHz"]
    out["pex"] = pexd
    return out


@pytest.mark.parametrize("cell", SUBSET)
def test_cell_works_after_extraction(results, cell):
    r = results[cell]
    assert r.fails == [], r.fails
    assert (r.e_cut > 0).all() and r.tcq is not None and r.tcq > 0
    assert 0 <= r.ned < 1 and r.nsd >= 0
    assert all(c > 0 for c in r.cin.values())


def test_latch_holds_against_a_kick(results):
    assert results["hold:" + CELL].hold == []


def test_cut_latch_gate_fails_the_hold_check(results):
    assert results["holdcut:" + CUT].hold != []


def test_crossed_input_rails_fail_the_function_check(results):
    assert results["swapA:zadiab_cssal_and2_x1"].fails != []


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


#: cells whose Y and Y_N the synthesiser routes as mirror images and whose
#: extraction shows it (reports/security.md lists every cell)
COUPLING_BALANCED = ["zadiab_cssal_invbuf_x1", "zadiab_cssal_and2_x1"]


@pytest.mark.parametrize("cell", COUPLING_BALANCED)
def test_outputs_couple_alike_to_every_clock(results, cell):
    assert coupling.check(results["pex"][cell]) == []


def test_mirrored_outputs(built):
    _, cells = built
    mirrored = {b.name for b in cells if b.geo.routed.mirrored}
    assert set(COUPLING_BALANCED) <= mirrored
