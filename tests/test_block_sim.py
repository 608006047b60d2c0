"""The routed full adder works in ngspice after extraction: the block flow
on the session's library (conftest's fa_block; its DRC and LVS are
test_block's), the merged GDS extracted whole with Magic, all eight input
vectors simulated on four-phase clocks, and a damaged bench (a and a_n
crossed at the block) that must fail the same check."""
import pytest

from zadiab.block import sim
from zadiab.char import bench
from zadiab.library import LIB_TOP


@pytest.fixture(scope="module")
def results(built, fa_block, tmp_path_factory):
    """The FA of conftest's fa_block (the same run that test_block checks
    in the kit's DRC and LVS), extracted and simulated."""
    out, _ = built
    d, res = fa_block
    assert res["ok"], res
    return sim.simulate(d / f"{sim.TOP}.gds", sim.TOP,
                        tmp_path_factory.mktemp("fa_sim"),
                        out / "gds" / f"{LIB_TOP}.gds")


@pytest.mark.parametrize("vec", sim.vectors(), ids=lambda v: "".join(
    map(str, v)))
def test_fa_vector_after_extraction(results, vec):
    r = results["ok"]
    row = r.levels[r.vectors.index(vec)]
    vdd = bench.CORNERS[sim.CORNER].vdd
    for o, fn in sim.OUTPUTS.items():
        hi, lo = row[o] if fn(*vec) else row[o][::-1]
        assert hi > sim.HIGH * vdd and lo < sim.LOW * vdd, (o, row[o])
    assert not [f for f in r.fails if f[0] == vec]


def test_fa_checks_all_eight_vectors(results):
    assert sorted(results["ok"].vectors) == sim.vectors()
    assert len(results["ok"].levels) == 8 and results["ok"].fails == []


def test_crossed_input_rails_fail_the_fa_check(results):
    bad = results[sim.DAMAGED]
    # crossing a flips the sum in every vector
    assert {f[0] for f in bad.fails if f[1] == "s"} == set(sim.vectors())
    assert any(f[1] == "co" for f in bad.fails)
