"""The block flow: a block with every cell of the library, the
demonstrator adders (full adder, 4-bit ripple-carry and carry-lookahead)
and the CSSAL S-box test structure placed and routed by OpenROAD, router
violations 0, kit DRC 0 and kit LVS match (read from the kit's report and
log), the function check passing against the adders' arithmetic and the
S-box's table; damaged copies of a block fail the kit's
LVS and DRC; the feedthroughs stay where the floorplan fixed them (one
moved a site fails); every cell sits on a row site (one moved half a
site or one grid step fails) and the router leaves no violation (one
planted in its report fails the verdict); bad netlists stop with
file:line; the floorplan keeps every row to one phase."""
import re

import pytest

from zadiab import drc, lvs, pipeline
from zadiab.arch import SITE_W
from zadiab import rows
from zadiab.block import floorplan, logic, netlist, pnr
from zadiab.library import ROOT

from conftest import CI_DEMONSTRATORS


def _components(def_path):
    return set(re.findall(r"^\s*- \S+ (zadiab_\w+)", def_path.read_text(),
                          re.M))


@pytest.mark.parametrize("fixture", ["every_cell_block", "fa_block",
                                     "rca4_block", "cla4_block",
                                     "sbox_cssal_block"])
def test_block_is_clean_in_kit_drc_and_lvs(fixture, request):
    d, res = request.getfixturevalue(fixture)
    assert res["ok"], res
    assert pnr.routed(res), res
    assert res["kit_drc"] == {}, res["kit_drc"]
    # the kit's own report and log, read again
    dbs = sorted((d / "drc").glob("*.lyrdb"))
    assert dbs and all(drc.read_lyrdb(f) == {} for f in dbs), dbs
    match, summary = lvs.verdict((d / "lvs" / "run_lvs.out").read_text())
    assert match and res["kit_lvs"] == "match", (summary, res)


#: vectors of the function check: every input combination of the full
#: adder, the flow's random vectors for the 4-bit adders, the S-box's
#: sequence (every ordered pair of the values of p xor k, and the first)
VECTORS = {"zadiab_fa": 8, "zadiab_rca4": logic.RANDOM_VECTORS,
           "zadiab_cla4": logic.RANDOM_VECTORS, "zadiab_sbox_cssal": 257}


@pytest.mark.parametrize("design", CI_DEMONSTRATORS)
def test_demonstrator_adds_in_the_function_check(design, demonstrators):
    """The flow's function check (zadiab.block.logic) on the routed
    demonstrator: against its arithmetic (adders) or its table (S-box),
    every vector right, both rails of every pair complementary, at the
    latency its stages give."""
    d, res = demonstrators[design]
    f = res["function_check"]
    assert res["function"] == "pass", f
    assert f["against"].startswith(
        "truth table " if design in pipeline.SBOXES else "reference "), f
    assert f["vectors"] == VECTORS[design] and f["failures"] == 0, f
    stages = pipeline.verilog(pipeline.DESIGNS[design]())[1]["stages"]
    assert set(f["latency"].values()) == {stages}, f
    assert "ZF END" in (d / "function" / "vvp.log").read_text()


def test_every_cell_is_in_the_block(built, every_cell_block):
    out, cells = built
    d, res = every_cell_block
    used = _components(d / f"{res['design']}.def")
    assert {b.name for b in cells} <= used, {b.name for b in cells} - used


#: DEF orientation of an instance in an R0 / MX row
DEF_ORIENT = {"R0": "N", "MX": "FS"}


def _planned_feedthroughs(plan_tcl: str) -> dict:
    """name -> (x, y, DEF orientation) of the feedthroughs the plan fixes
    (pnr.tcl's plan, from zadiab.block.floorplan)."""
    pat = (r"findMaster zadiab_row_feedthrough_x1\] (\S+)\]\n"
           r"\s*\$inst setOrient (\w+)\n\s*\$inst setLocation (\d+) (\d+)")
    return {n: (int(x), int(y), DEF_ORIENT[o])
            for n, o, x, y in re.findall(pat, plan_tcl)}


def _placed_feedthroughs(def_text: str) -> dict:
    """name -> (x, y, orientation) of the fixed feedthroughs in a DEF."""
    pat = (r"^\s*- (\S+) zadiab_row_feedthrough_x1 \+ FIXED "
           r"\( (\d+) (\d+) \) (\w+) ;")
    return {n: (int(x), int(y), o)
            for n, x, y, o in re.findall(pat, def_text, re.M)}


def _feedthroughs_as_planned(plan_tcl: str, def_text: str) -> bool:
    planned = _planned_feedthroughs(plan_tcl)
    return bool(planned) and _placed_feedthroughs(def_text) == planned


def test_feedthroughs_stay_where_the_floorplan_put_them(every_cell_block):
    """The feedthrough (LEF CLASS CORE FEEDTHRU) is fixed by the plan: the
    placers, fill and router leave every copy where the floorplan put it,
    one per row in each column, at the same x in every row."""
    d, res = every_cell_block
    plan = (d / "pnr" / "plan.tcl").read_text()
    text = (d / "pnr" / f"{res['design']}.def").read_text()
    assert _feedthroughs_as_planned(plan, text)
    planned = _planned_feedthroughs(plan)
    assert len(planned) == res["rows"] * len({x for x, _, _ in
                                               planned.values()})


def test_a_moved_feedthrough_fails_the_placement_check(every_cell_block):
    """The same DEF with one feedthrough a site to the right."""
    d, res = every_cell_block
    plan = (d / "pnr" / "plan.tcl").read_text()
    text = (d / "pnr" / f"{res['design']}.def").read_text()
    name, (x, y, o) = sorted(_placed_feedthroughs(text).items())[0]
    site = round(SITE_W * 1000)             # DEF units: nm
    old, new = (f"- {name} zadiab_row_feedthrough_x1 + FIXED ( {x + dx} "
                f"{y} ) {o} ;" for dx in (0, site))
    assert old in text
    assert not _feedthroughs_as_planned(plan, text.replace(old, new))


def test_block_cells_sit_on_the_row_sites(fa_block):
    """Every component of the routed DEF on a site of one of its ROWs; the
    same DEF with one component half a site, or one grid step, to the right
    fails for that component alone."""
    from zadiab.rules import rules
    d, res = fa_block
    text = (d / "pnr" / f"{res['design']}.def").read_text()
    assert rows.def_off_site(text) == []
    m = re.search(r"^(\s*- (\S+) zadiab_cssal_\w+ [^;]*?\+ PLACED \( )(\d+)"
                  r"( \d+ \))", text, re.M)
    name, x = m.group(2), int(m.group(3))
    for dx in (round(SITE_W * 1000) // 2, round(rules().grid * 1000)):
        bad = text.replace(m.group(0), f"{m.group(1)}{x + dx}{m.group(4)}", 1)
        assert rows.def_off_site(bad) == [name], dx


def _report(tmp_path, n):
    """A detailed router's report with n violations (its format)."""
    rpt = tmp_path / "drc.rpt"
    rpt.write_text("".join(
        f"violation type: Short\n\tsrcs: net{k} net{k + 1}\n\tbbox = "
        f"( 1.2, 3.4 ) - ( 1.4, 3.6 ) on Layer Metal2\n" for k in range(n)))
    return rpt


def test_router_violation_count_and_verdict(tmp_path):
    """One violation in the router's report (just past none) fails the P&R
    verdict; none passes; no report at all fails."""
    assert pnr.router_violations(_report(tmp_path, 0)) == 0
    assert pnr.routed({"ok": True, "router_violations": 0})
    assert pnr.router_violations(_report(tmp_path, 1)) == 1
    assert not pnr.routed({"ok": True, "router_violations": 1})
    assert pnr.router_violations(tmp_path / "none.rpt") is None
    assert not pnr.routed({"ok": True, "router_violations": None})
    assert not pnr.routed({"ok": False, "router_violations": 0})


def test_a_miswired_block_fails_lvs(every_cell_block, tmp_path):
    """The schematic with one instance's A rails crossed."""
    d, res = every_cell_block
    top = res["design"]
    text = (d / f"{top}.cdl").read_text()
    lines = text.splitlines()
    i = next(k for k, line in enumerate(lines)
             if line.startswith("Xu1_") and " s0 s0_n " in line)
    lines[i] = lines[i].replace(" s0 s0_n ", " s0_n s0 ", 1)
    bad = tmp_path / f"{top}.cdl"
    bad.write_text("\n".join(lines) + "\n")
    r = lvs.run(d / f"{top}.gds", bad, top, tmp_path / "lvs", mode="deep")
    assert not r.match, r.summary


def test_a_damaged_block_fails_drc(fa_block, tmp_path):
    """A Metal3 strip laid across the routed block shorts and crowds its
    wires."""
    import klayout.db as kdb
    from zadiab.synth.layout import layer_map
    d, res = fa_block
    top = res["design"]
    ly = kdb.Layout()
    ly.read(str(d / f"{top}.gds"))
    w, h = res["die"]
    ly.cell(top).shapes(ly.layer(*layer_map()["Metal3"])).insert(
        kdb.DBox(0, h / 2, w, h / 2 + 0.1))
    bad = tmp_path / f"{top}.gds"
    ly.write(str(bad))
    assert drc.run(bad, top, tmp_path / "drc") != []


# ------------------------------------------------------------ netlists
GOOD = """module t (a, a_n, y, y_n, vpc0, dis0, ev0, cx0);
  input a, a_n, vpc0, dis0, ev0, cx0;
  output y, y_n;
  zadiab_cssal_invbuf_x1 u0 (.A(a), .A_N(a_n), .Y(y), .Y_N(y_n),
    .VPC(vpc0), .DISCHG(dis0), .EVAL(ev0), .CX(cx0));
endmodule
"""
PINS = {"zadiab_cssal_invbuf_x1": {"A", "A_N", "Y", "Y_N", "VPC", "DISCHG",
                                   "EVAL", "CX", "VSS", "VNW"}}


def test_good_netlist_has_one_phase(tmp_path):
    p = tmp_path / "t.v"
    p.write_text(GOOD)
    nl = netlist.read(p, pins=PINS)
    assert nl.phases == [{"VPC": "vpc0", "DISCHG": "dis0", "EVAL": "ev0",
                          "CX": "cx0"}]


@pytest.mark.parametrize("edit, line, words", [
    (("zadiab_cssal_invbuf_x1 u0", "zadiab_cssal_nand9_x1 u0"), 4,
     "unknown cell"),
    ((", .CX(cx0)", ""), 4, "clock pin(s) CX not connected"),
    ((".A(a)", ".A(vpc0)"), 4, "clock net vpc0 on signal pin A"),
    ((".Y(y)", ".Z(y)"), 4, "has no pin(s) Z"),
    ((".EVAL(ev0)", ".EVAL(dis0)"), 4, "serves another clock"),
    (("  output y, y_n;\n", "  output y, y_n;\n  assign y = a;\n"), 4,
     "joins the ports y and a"),
    (("  output y, y_n;\n", "  output y, y_n;\n  assign y = 1'b0;\n"), 4,
     "only 'assign net = net;'"),
    (("  output y, y_n;\n", "  (* = 1 *) output y, y_n;\n"), 3,
     "cannot read attribute"),
    (("  output y, y_n;\n", "  output y, y_n;\n  wire [1:0] w;\n"), 4,
     "buses are not supported"),
])
def test_bad_netlists_name_file_and_line(tmp_path, edit, line, words):
    p = tmp_path / "t.v"
    p.write_text(GOOD.replace(*edit))
    assert p.read_text() != GOOD
    with pytest.raises(netlist.NetlistError) as e:
        netlist.read(p, pins=PINS)
    assert f"{p}:{line}:" in str(e.value) and words in str(e.value), e.value


def test_attributes_and_assign_keep_line_numbers(tmp_path):
    """Attributes belong to the declaration they precede (and are blanked
    out, lines kept); an assign joins an internal name to its port."""
    p = tmp_path / "t.v"
    p.write_text(GOOD.replace("  input a, a_n, vpc0", "  (* phase = 3,\n"
                              "     keep *)\n  input a, a_n;\n  input vpc0")
                 .replace(".Y(y)", ".Y(yo)")
                 .replace("endmodule", "  (* unused *) wire z;\n"
                          "  assign y = yo;\nendmodule"))
    nl = netlist.read(p, pins=PINS)
    assert nl.attrs["a"] == {"phase": 3, "keep": True} == nl.attrs["a_n"]
    assert nl.attrs["z"] == {"unused": True}
    assert nl.decl["a"] == 4 and nl.decl["vpc0"] == 5 and nl.decl["z"] == 9
    assert nl.insts[0].line == 7 and nl.insts[0].conns["Y"] == "y"
    assert nl.assigns == [("y", "yo", 10)]


def test_missing_netlist_file_is_a_clear_error(tmp_path):
    with pytest.raises(netlist.NetlistError, match="cannot read"):
        netlist.read(tmp_path / "nope.v")


# ------------------------------------------------------------ floorplan
def test_rows_hold_one_phase_each_and_interleave():
    p = floorplan.plan({0: [10.0] * 12, 1: [10.0] * 6, 2: [24.96] * 2})
    phases = [r.phase for r in p.rows]
    assert set(phases) == {0, 1, 2}
    assert phases[:3] == [0, 1, 2]        # interleaved from the bottom
    assert [r.orient for r in p.rows[:2]] == ["R0", "MX"]
    # the widest cell fits between the end-caps and the feedthrough
    assert p.columns and all(p.core[0] < x < p.core[2] for x in p.columns)


def test_demo_report_is_current_for_its_designs():
    text = (ROOT / "reports" / "demo.md").read_text()
    for d in ("zadiab_fa", "zadiab_rca4", "zadiab_cla4"):
        assert f"`{d}`" in text
