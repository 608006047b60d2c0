"""Liberty views: OpenSTA reads the typical, slow and fast libraries with no
warning and times a 4-stage pipeline of our cells (one phase per stage);
every committed Liberty file is what the generator makes of the committed
characterisation table (every arc, every corner), and a copy with one delay
halved fails that comparison; the table holds each output pin's arcs per
edge (docs/characterisation.md, Definitions), and a table with one figure
for both edges fails."""
import copy
import json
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
                       env=env, capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


@pytest.mark.parametrize("corner", liberty.CORNERS)
def test_sta_reads_library_and_times_the_pipeline(corner, tmp_path):
    lib = liberty.lib_path(corner)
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


def test_every_cell_is_in_every_library():
    """Every cell with logic (the row cells without devices are physical
    only: LEF and GDS)."""
    from zadiab import cdl, functions
    from zadiab.library import netlist_paths
    cells = {p.stem for p in netlist_paths()
             if cdl.read(p).function not in functions.NO_LOGIC}
    for corner in liberty.CORNERS:
        text = liberty.lib_path(corner).read_text()
        assert set(re.findall(r"cell \((\w+)\)", text)) == cells


def test_liberty_latency_is_one_phase():
    """Clock to output is shorter than a phase: the next stage (a quarter
    period later) reads a valid output, as the Verilog models assume."""
    t = liberty.timing(liberty.typ_path())
    quarter = 1e9 / liberty.NOMINAL_FREQ / 4
    for cell, v in t.items():
        for pin in liberty.OUTPUTS:
            for arc, d in v[pin].items():
                if d is None:       # the tie's Y never falls, Y_N never rises
                    continue
                # (a cell without inputs, the tie, has no setup)
                assert 0 < d + (v["setup"] or 0.0) <= quarter, (cell, pin,
                                                                arc)


#: Each figure of one pin's edge that is the other pin's opposite edge: the
#: same cycles (Y's value 1 is Y_N's value 0).
MIRROR = {"cell_rise": "cell_fall", "rise_transition": "fall_transition",
          "rise_power": "fall_power"}


def arc_faults(tab: dict) -> list:
    """(corner, cell, what) where the table's arcs are not per pin and edge:
    a pin's rise not its complement's fall, or the 2N-2N2P AND2 (series
    pull-down on one rail, parallel on the other) with one delay for both
    edges."""
    out = []
    for corner, cells in tab.items():
        for cell, row in cells.items():
            y, yn = row["arcs"]["Y"], row["arcs"]["Y_N"]
            for a, b in MIRROR.items():
                if y[a] != yn[b] or y[b] != yn[a]:
                    out.append((corner, cell, a))
        a = cells["zadiab_2n2n2p_and2_x1"]["arcs"]["Y"]
        if abs(a["cell_rise"] - a["cell_fall"]) < 0.1 * a["cell_rise"]:
            out.append((corner, "zadiab_2n2n2p_and2_x1", "one delay"))
    return out


def test_table_arcs_are_per_pin_and_edge():
    tab = json.loads(liberty.TABLE.read_text())
    assert arc_faults(tab) == []
    assert set(tab) == set(liberty.CORNERS)
    for cells in tab.values():
        for row in cells.values():
            assert set(row["arcs"]) == set(liberty.OUTPUTS)
            for arc in row["arcs"].values():
                assert set(arc) == set(liberty.ARC_KEYS)


def test_one_figure_for_both_edges_fails_the_arc_check():
    tab = json.loads(liberty.TABLE.read_text())
    bad = copy.deepcopy(tab)
    for cells in bad.values():
        for row in cells.values():
            for arc in row["arcs"].values():
                arc["cell_fall"] = arc["cell_rise"]
    assert ("typ", "zadiab_2n2n2p_and2_x1", "one delay") in arc_faults(bad)
    bad = copy.deepcopy(tab)
    bad["slow"]["zadiab_cssal_xor2_x1"]["arcs"]["Y_N"]["fall_power"] *= 2
    assert arc_faults(bad) == [("slow", "zadiab_cssal_xor2_x1",
                                "rise_power")]


def _differences(committed: dict, regenerated: dict) -> list:
    """(file, line number, committed line, regenerated line) where the
    texts differ."""
    out = []
    for path, text in regenerated.items():
        old = committed[path].splitlines()
        new = text.splitlines()
        for i in range(max(len(old), len(new))):
            a = old[i] if i < len(old) else None
            b = new[i] if i < len(new) else None
            if a != b:
                out.append((path.name, i + 1, a, b))
    return out


@pytest.fixture(scope="module")
def regenerated(built):
    out, _ = built
    return liberty.texts(build=out)


def test_committed_liberty_is_regenerated_exactly(regenerated):
    committed = {p: p.read_text() for p in regenerated}
    diff = _differences(committed, regenerated)
    assert not diff, diff[:5]


def _halve_one(text: str, kind: str) -> str:
    """The first ``kind`` value of the text, halved."""
    m = re.search(kind + r' \(scalar\) \{ values \("([\d.]+)"\)', text)
    v = float(m.group(1))
    return text[:m.start(1)] + f"{v / 2:.4f}" + text[m.end(1):]


@pytest.mark.parametrize("kind", ["cell_rise", "cell_fall",
                                  "rise_transition", "fall_transition",
                                  "rise_power", "fall_power"])
def test_a_halved_delay_fails_the_regeneration_check(regenerated, kind):
    committed = {p: p.read_text() for p in regenerated}
    slow = liberty.lib_path("slow")
    committed[slow] = _halve_one(committed[slow], kind)
    diff = _differences(committed, regenerated)
    assert len(diff) == 1 and diff[0][0] == slow.name and kind in diff[0][2]


def test_every_cell_has_its_style_and_function_as_footprint(regenerated):
    """Cells of one style and function share a footprint, whatever their
    drive; no two functions or styles do."""
    for path, text in regenerated.items():
        cells = dict(re.findall(r'cell \((\w+)\) \{\n.*?\n\s*cell_footprint '
                                r': "(\w+)";', text))
        assert cells and set(cells) == set(re.findall(r"cell \((\w+)\)",
                                                      text)), path
        for name, fp in cells.items():
            style, function = name.split("_")[1:3]
            assert fp.startswith(f"{style}_{function}"), (name, fp)
        assert cells["zadiab_cssal_and2_x1"] == cells["zadiab_cssal_and2_x2"]
        assert cells["zadiab_cssal_invbuf_x1"] != \
            cells["zadiab_cssal_invbuf_nocx_x1"]
        assert cells["zadiab_cssal_invbuf_x1"] != \
            cells["zadiab_2n2n2p_invbuf_x1"]


@pytest.mark.parametrize("name", ["zadiab_cssal_and2", "nokit_and2_x1",
                                  "zadiab_cssal_and2_2"])
def test_a_name_without_style_function_and_drive_has_no_footprint(name):
    with pytest.raises(ValueError, match=name):
        liberty.footprint(name)
