"""The routed full adder works in ngspice after extraction: the block flow
on the session's library (conftest's fa_block; its DRC and LVS are
test_block's), the merged GDS extracted whole with Magic, all eight input
vectors simulated on four-phase clocks, and a damaged bench (a and a_n
crossed at the block) that must fail the same check.  The check itself on
synthetic levels (no simulation): one vector's output wrong, or one rail
just past 0.9 or 0.1 VDD, fails that vector alone.  The routed CSSAL S-box
(conftest's sbox_cssal_block) likewise through the first vectors of its
sequence at typ, and its damaged bench (p0's rails crossed) fails."""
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


def _levels(vdd, change=None):
    """Synthetic waveforms sampled at each checked vector's hold: every
    output right, at VDD and 0, except ``change`` = (vector, output, true
    rail's level, complement's level) in units of VDD."""
    import numpy as np
    T, q = 1e-7, 1e-7 / sim.clocks.PHASES
    vecs = sim.vectors()
    t = np.array([j * T + sim.SAMPLE_Q * q for j in range(1, len(vecs) + 1)])
    probes = [f"v(x.{r})" for r in sim._outs()] + ["v(x.vpc0)"]
    cols = {"v(x.vpc0)": np.full(len(t), vdd)}
    for o, fn in sim.OUTPUTS.items():
        tr, cr = (f"v(x.{r})" for r in sim._rails(f"{o}_q"))
        cols[tr] = np.array([vdd * fn(*v) for v in vecs], dtype=float)
        cols[cr] = vdd - cols[tr]
        if change and change[1] == o:
            j = vecs.index(change[0])
            cols[tr][j], cols[cr][j] = change[2] * vdd, change[3] * vdd
    res = sim.Result("x", vecs)
    sim.check(res, t, cols, probes, T, vdd)
    return res


def test_right_levels_pass_the_fa_check():
    assert _levels(1.2).fails == []


@pytest.mark.parametrize("out", sorted(sim.OUTPUTS))
def test_one_wrong_vector_alone_fails_the_fa_check(out):
    vec = (1, 0, 1)
    hi = sim.OUTPUTS[out](*vec)
    res = _levels(1.2, (vec, out, 1 - hi, hi))       # its rails exchanged
    assert [f[:2] for f in res.fails] == [(vec, out)]
    assert len(res.levels) == 8


@pytest.mark.parametrize("rail,level,fails", [
    ("high", sim.HIGH - 0.01, True), ("high", sim.HIGH + 0.01, False),
    ("low", sim.LOW + 0.01, True), ("low", sim.LOW - 0.01, False)],
    ids=["high-0.89", "high-0.91", "low-0.11", "low-0.09"])
def test_one_level_just_past_its_limit_alone_fails_the_fa_check(
        rail, level, fails):
    vec = (0, 1, 1)                                  # s 0, co 1
    hi, lo = (level, 0.0) if rail == "high" else (1.0, level)
    res = _levels(1.2, (vec, "co", hi, lo))
    assert [f[:2] for f in res.fails] == ([(vec, "co")] if fails else [])


#: the S-box's vectors simulated in make test (make sbox runs all 257 at
#: typ and slow, both styles: reports/sbox.md)
SBOX_VECTORS = 4


@pytest.fixture(scope="module")
def sbox_results(built, sbox_cssal_block, tmp_path_factory):
    """conftest's routed CSSAL S-box (signed off in test_block), extracted
    whole and simulated at typ through the first SBOX_VECTORS vectors of
    its sequence, with the damaged bench (p0's rails crossed)."""
    out, _ = built
    d, res = sbox_cssal_block
    assert res["ok"], res
    top = res["design"]
    spec = sim.SPECS[top]()
    return spec, sim.simulate(d / f"{top}.gds", top,
                              tmp_path_factory.mktemp("sbox_sim"),
                              out / "gds" / f"{LIB_TOP}.gds", spec=spec,
                              vectors=spec.vectors[:SBOX_VECTORS])


def test_the_routed_sbox_works_after_extraction(sbox_results):
    spec, res = sbox_results
    ok = res["ok"]
    assert ok.fails == [] and len(ok.levels) == SBOX_VECTORS
    vdd = bench.CORNERS[sim.CORNER].vdd
    for v, row in zip(ok.vectors, ok.levels):
        for o, fn in spec.outputs.items():
            hi, lo = row[o] if fn(*v) else row[o][::-1]
            assert hi > sim.HIGH * vdd and lo < sim.LOW * vdd, (v, o, row)


def test_crossed_input_rails_fail_the_sbox_check(sbox_results):
    spec, res = sbox_results
    bad = res[sim.DAMAGED_PREFIX + spec.damage[0]]
    assert bad.fails, "the damaged S-box bench passed"
    # crossing p0 turns x0 over: some vector's outputs must change
    assert {f[0] for f in bad.fails} <= set(spec.vectors[:SBOX_VECTORS])
