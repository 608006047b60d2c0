"""Liberty views: OpenSTA reads the typical and slow libraries with no
warning and times a 4-stage pipeline of our cells (one phase per stage)."""
import os
import re
import subprocess

import pytest

from zadiab.char import liberty
from zadiab.library import ROOT

TCL = ROOT / "zadiab" / "openroad" / "sta_chain.tcl"
NETLIST = ROOT / "tests" / "data" / "chain4.v"


def sta(lib, tmp_path):
    env = dict(os.environ, LIB=str(lib), NETLIST=str(NETLIST), TOP="chain4",
               PERIOD=str(1e9 / liberty.NOMINAL_FREQ))
    p = subprocess.run(["sta", "-no_init", "-exit", str(TCL)], cwd=tmp_path,
                       env=env, capture_output=True, text=True, timeout=120)
    return p.returncode, p.stdout + p.stderr


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_sta_reads_library_and_times_the_pipeline(corner, tmp_path):
    lib = liberty.VIEWS / f"{liberty.LIB_NAME[corner]}.lib"
    rc, log = sta(lib, tmp_path)
    assert rc == 0 and "STA_DONE" in log, log[-3000:]
    noise = [l for l in log.splitlines() if re.search(r"warning|error", l,
                                                       re.I)]
    assert not noise, noise
    slacks = [float(x) for x in re.findall(r"worst slack [^\n]*?(-?[\d.]+)",
                                           log)]
    assert len(slacks) == 2 and min(slacks) > 0, log[-2000:]
    # the paths run from one phase's clock to the next phase's
    assert re.search(r"clocked by ph1", log) and re.search(r"clocked by ph2",
                                                          log)


def test_every_cell_is_in_both_libraries():
    """Every cell with logic (the row cells without devices are physical
    only: LEF and GDS)."""
    from zadiab import cdl, functions
    from zadiab.library import netlist_paths
    cells = {p.stem for p in netlist_paths()
             if cdl.read(p).function not in functions.NO_LOGIC}
    for corner in ("typ", "slow"):
        text = (liberty.VIEWS / f"{liberty.LIB_NAME[corner]}.lib").read_text()
        assert set(re.findall(r"cell \((\w+)\)", text)) == cells


def test_liberty_latency_is_one_phase():
    """Clock to output is shorter than a phase: the next stage (a quarter
    period later) reads a valid output, as the Verilog models assume."""
    t = liberty.timing(liberty.typ_path())
    quarter = 1e9 / liberty.NOMINAL_FREQ / 4
    for cell, v in t.items():
        # (a cell without inputs, the tie, has no setup)
        assert 0 < v["tcq"] + (v["setup"] or 0.0) <= quarter, cell
