"""SyAL does what SyAL is for: on the extracted bench (typical corner,
10 MHz, real drivers and loads) its NED is at least SYAL_NED_FACTOR times
below ECRL's, the unprotected reference (docs/library.md, The other
styles).  The comparison fails just short of the factor and passes just
past it, and the first reading of SyAL (BR pair of PMOS gated by VPC,
tests/cases/zadiab_syalvpc_invbuf_x1.cdl), simulated on the same bench,
fails it: it is electrically ECRL."""
from pathlib import Path

import pytest

from zadiab import cdl, functions, template
from zadiab.char import bench, pex, run
from zadiab.library import LIB_TOP, netlist_paths
from zadiab.shortfalls import ECRL, SYAL, SYAL_NED_FACTOR, syal_below_ecrl
from zadiab.synth import synthesize, write_gds

OLD = Path(__file__).parent / "cases" / "zadiab_syalvpc_invbuf_x1.cdl"
FREQ = 10e6


@pytest.fixture(scope="module")
def ned(tmp_path_factory):
    """cell -> NED at typ 10 MHz, SyAL, ECRL and the damaged copy drawn
    by the synthesiser, extracted, in one ngspice session."""
    d = tmp_path_factory.mktemp("styles")
    tpl = template.load()
    cells = [cdl.read(p) for p in netlist_paths([SYAL, ECRL, bench.DRIVER])]
    cells.append(cdl.read(OLD))
    gds = d / "gds" / f"{LIB_TOP}.gds"
    gds.parent.mkdir(parents=True)
    write_gds([synthesize(c, tpl) for c in cells], gds, top=LIB_TOP)
    pexd = pex.extract(gds, [c.name for c in cells], d / "pex")
    n = bench.cycles_for(1)
    benches = [bench.Bench(c.name, ("A",), bench.vectors_for(1, n))
               for c in cells if c.name != bench.DRIVER]
    res = run.corner_session(
        "typ", benches, [FREQ], pexd, d / "run",
        function=lambda b: functions.FUNCTIONS["invbuf"][1])
    out = res[run.fname("typ", FREQ)]
    for key, r in out.items():
        assert r.fails == [], (key, r.fails)
    return {key: r.ned for key, r in out.items()}


def test_comparison_fails_just_short_of_the_factor():
    ecrl = 0.8
    assert not syal_below_ecrl(ecrl / (SYAL_NED_FACTOR - 0.01), ecrl)
    assert syal_below_ecrl(ecrl / (SYAL_NED_FACTOR + 0.01), ecrl)


def test_syal_ned_is_factor_below_ecrl(ned):
    assert syal_below_ecrl(ned[SYAL], ned[ECRL]), ned


def test_first_reading_with_vpc_gated_pmos_bridge_fails(ned):
    old = OLD.stem
    assert not syal_below_ecrl(ned[old], ned[ECRL]), ned
