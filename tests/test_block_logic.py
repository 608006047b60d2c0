"""The block flow's function check (zadiab.block.logic): the netlist in
Icarus Verilog on the cells' Verilog views.  The demo adders pass against
their arithmetic and every pair stays complementary; damaged netlists,
views and references fail, each with the vector or the file and line that
shows why; the flow writes the verdict into result.json and fails on it."""
import json

import pytest

from zadiab import pipeline
from zadiab.block import allcells, flow, logic, netlist
from zadiab.library import ROOT

CHAIN4 = ROOT / "tests" / "data" / "chain4.v"
FA = "zadiab_fa"


def _fa(tmp_path, edit=None):
    """The FA netlist (edited), its reference: (Netlist, reference path)."""
    src, ref, _ = pipeline.write(FA, tmp_path)
    if edit:
        text = src.read_text()
        bad = edit(text)
        assert bad != text
        src.write_text(bad)
    return netlist.read(src, FA), ref


def _check(nl, tmp_path, reference=None, **kw):
    return logic.check(nl, tmp_path / "function", reference, **kw)


def _chain4(tmp_path, edit):
    text = CHAIN4.read_text()
    bad = edit(text)
    assert bad != text
    src = tmp_path / "chain4.v"
    src.write_text(bad)
    return netlist.read(src, "chain4")


def _table(tmp_path, wrong=None):
    """The full adder's truth table as CSV; ``wrong``: the row index whose
    sum is flipped."""
    rows = ["a,b,ci,s_q,co_q"]
    for k, (a, b, c) in enumerate(logic.vectors(3)):
        s = (a + b + c) % 2 ^ (k == wrong)
        rows.append(f"{a},{b},{c},{s},{int(a + b + c >= 2)}")
    p = tmp_path / "fa.csv"
    p.write_text("\n".join(rows) + "\n")
    return p


@pytest.mark.parametrize("name", list(pipeline.ADDERS))
def test_demo_adders_pass_against_their_arithmetic(name, tmp_path):
    # (the S-boxes: tests/test_sbox.py)
    src, ref, st = pipeline.write(name, tmp_path)
    res = _check(netlist.read(src, name), tmp_path, ref)
    assert res["verdict"] == "pass", res
    n_in = len(pipeline.ADDERS[name]().inputs)
    assert res["vectors"] == (2 ** n_in if n_in <= logic.EXHAUSTIVE_INPUTS
                              else logic.RANDOM_VECTORS)
    # the latency counted from the netlist is the generator's stage count
    assert set(res["latency"].values()) == {st["stages"]}
    # the simulation read every output of every vector and reached its end
    log = (tmp_path / "function" / "vvp.log").read_text()
    assert "ZF END 0" in log


def test_an_ansi_reference_of_any_name_passes(tmp_path):
    nl, _ = _fa(tmp_path)
    ref = tmp_path / "adder.v"
    ref.write_text("// the full adder\nmodule add1 (input wire a, b, ci,\n"
                   "  output wire s_q, co_q);\n"
                   "  assign {co_q, s_q} = a + b + ci;\nendmodule\n")
    res = _check(nl, tmp_path, ref)
    assert res["verdict"] == "pass", res


def test_fa_passes_its_truth_table(tmp_path):
    nl, _ = _fa(tmp_path)
    res = _check(nl, tmp_path, _table(tmp_path))
    assert res["verdict"] == "pass", res
    assert res["against"].startswith("truth table")


@pytest.mark.parametrize("src", ["chain4", "every_cell"])
def test_consistency_without_reference(src, tmp_path):
    if src == "chain4":
        nl = netlist.read(CHAIN4, "chain4")
    else:
        p = tmp_path / "every.v"
        p.write_text(allcells.verilog())
        nl = netlist.read(p, allcells.TOP)
    res = _check(nl, tmp_path)
    assert res["verdict"] == "pass", res
    assert res["against"] == "dual-rail consistency"


CASES = ROOT / "tests" / "cases" / "block"


@pytest.mark.parametrize("case", ["assign_port", "clock_attribute"])
def test_assigns_and_stated_phases_simulate_as_pnr_reads_them(case,
                                                              tmp_path):
    # an assign renaming an input port points from an internal net to the
    # port (Verilog would leave the port undriven): simulated as one net;
    # clocks whose phases (2, 3) are stated, not numbered from 0
    res = _check(netlist.read(CASES / f"{case}.v"), tmp_path)
    assert res["verdict"] == "pass", res
    assert res["vectors"] == 2


def test_a_feedback_loop_is_named_not_simulated(tmp_path):
    res = _check(netlist.read(CASES / "ring.v"), tmp_path)
    assert res["verdict"] == "FAIL"
    assert res["first"][0].startswith(f"{CASES / 'ring.v'}:8: a feedback "
                                      "loop through u0, u1, u2, u3")


# ------------------------------------------------------------ damaged copies
def test_a_swapped_cell_fails_the_reference(tmp_path):
    """The sum's XOR3 made a MAJ3: still dual-rail, wrong sum."""
    nl, ref = _fa(tmp_path, lambda t: t.replace(
        "zadiab_cssal_xor3_x1 u_s", "zadiab_cssal_maj3_x1 u_s"))
    res = _check(nl, tmp_path, ref)
    assert res["verdict"] == "FAIL"
    # a + b + ci = 1: majority 0, sum 1
    assert "vector 1 (a=0 b=0 ci=1): s_q/s_q_n = 0/1 after 1 phase(s), " \
        "want s_q = 1" in res["first"], res["first"]
    assert all("co_q" not in f for f in res["first"])
    # consistency alone cannot see it
    assert _check(nl, tmp_path)["verdict"] == "pass"


def test_swapped_output_rails_fail_the_reference(tmp_path):
    nl, ref = _fa(tmp_path, lambda t: t.replace(
        ".Y(s_q), .Y_N(s_q_n)", ".Y(s_q_n), .Y_N(s_q)"))
    res = _check(nl, tmp_path, ref)
    assert res["verdict"] == "FAIL"
    assert res["failures"] == 8              # every vector's sum inverted
    assert "vector 0 (a=0 b=0 ci=0): s_q/s_q_n = 1/0 after 1 phase(s), " \
        "want s_q = 0" in res["first"]


def test_a_broken_pair_fails_the_consistency_check(tmp_path):
    """u1 reads s1 on both A and A_N: its output is no valid pair."""
    nl = _chain4(tmp_path, lambda t: t.replace(".A(s1), .A_N(s1_n)",
                                               ".A(s1), .A_N(s1)"))
    res = _check(nl, tmp_path)
    assert res["verdict"] == "FAIL"
    assert res["first"][0].startswith("vector 0 (a=0 b=0): u1 "
                                      "(zadiab_cssal_and2_x1, line 14) "
                                      "Y/Y_N = x/x"), res["first"]


def test_a_wrong_truth_table_fails(tmp_path):
    nl, _ = _fa(tmp_path)
    res = _check(nl, tmp_path, _table(tmp_path, wrong=3))
    assert res["verdict"] == "FAIL"
    assert res["failures"] == 1
    assert res["first"] == ["vector 3 (a=0 b=1 ci=1): s_q/s_q_n = 0/1 "
                            "after 1 phase(s), want s_q = 1"]


def test_both_rails_high_is_caught(tmp_path):
    """A planted view whose INV x1 leaves both rails high after recovery
    instead of the null token: valid in the hold quarter, so only the
    both-high monitor sees it."""
    views = sorted((ROOT / "views").glob("zadiab_*.v"))
    cssal = ROOT / "views" / "zadiab_cssal.v"
    text = cssal.read_text()
    head = text.index("module zadiab_cssal_invbuf_x1 ")
    end = text.index("endmodule", head)
    body = text[head:end]
    bad_body = body.replace("y <= #(y_rise) 1'b0;", "y <= #(y_rise) 1'b1;")
    bad_body = bad_body.replace("y_n <= #(y_n_rise) 1'b0;",
                                "y_n <= #(y_n_rise) 1'b1;")
    assert bad_body != body
    bad = tmp_path / "views" / cssal.name
    bad.parent.mkdir()
    bad.write_text(text[:head] + bad_body + text[end:])
    views = [bad if v == cssal else v for v in views]
    nl = netlist.read(CHAIN4, "chain4")
    res = _check(nl, tmp_path, views=views)
    assert res["verdict"] == "FAIL"
    # u0, ub0, ub1 are the INV x1 stages
    assert res["first"] and all(
        f.endswith(" both high") and f.split(": ")[1].split()[0] in
        ("s1", "bd", "bd2") for f in res["first"]), res["first"]
    assert _check(nl, tmp_path / "ok")["verdict"] == "pass"


def test_an_unbalanced_path_fails(tmp_path):
    """u1 reads b straight from the port instead of its buffered copy."""
    nl = _chain4(tmp_path, lambda t: t.replace(".B(bd), .B_N(bd_n)",
                                               ".B(b), .B_N(b_n)"))
    res = _check(nl, tmp_path)
    assert res["verdict"] == "FAIL"
    assert "chain4.v:" in res["first"][0]
    assert "unbalanced" in res["first"][0], res["first"]


def test_a_cell_on_the_wrong_phase_fails(tmp_path):
    """The buffer ub1 moved from phase 1 to phase 2."""
    nl = _chain4(tmp_path, lambda t: t.replace(
        ".Y(bd2), .Y_N(bd2_n),\n    .VPC(vpc1), .DISCHG(dis1), .EVAL(ev1), "
        ".CX(cx1)", ".Y(bd2), .Y_N(bd2_n),\n    .VPC(vpc2), .DISCHG(dis2), "
        ".EVAL(ev2), .CX(cx2)"))
    res = _check(nl, tmp_path)
    assert res["verdict"] == "FAIL"
    assert "chain4.v:16: instance ub1 is on phase 2 but reads data of " \
        "phase 0 (a cell reads the phase before its own: phase 1)" in \
        res["first"][0], res["first"]


@pytest.mark.parametrize("kind,text,where", [
    ("v", "module zadiab_fa_ref (a, b, s_q, co_q);\nendmodule\n",
     "ref.v:1: module zadiab_fa_ref has ports a, b, s_q, co_q; the block's "
     "true rails are a, b, ci, s_q, co_q (missing ci)"),
    ("v", "// same name as the block\nmodule zadiab_fa (a, b, ci, s_q, "
     "co_q);\nendmodule\n", "ref.v:2: the reference module is named "
     "zadiab_fa like the block"),
    ("csv", "a,b,s_q,co_q\n0,0,0,0\n", "ref.csv:1: the header must name"),
    ("csv", "a,b,ci,s_q,co_q\n0,0,0,0,0\n0,0,1,1,2\n",
     "ref.csv:3: want 5 values of 0 or 1"),
    ("csv", "a,b,ci,s_q,co_q\n0,0,1,1,0\n# again\n0,0,1,0,0\n",
     "ref.csv:4: inputs (0, 0, 1) already given other outputs on line 2"),
])
def test_bad_references_name_file_and_line(kind, text, where, tmp_path):
    nl, _ = _fa(tmp_path)
    ref = tmp_path / f"ref.{kind}"
    ref.write_text(text)
    with pytest.raises(logic.FunctionError) as e:
        logic.load_reference(ref, nl)
    assert where in str(e.value)
    res = _check(nl, tmp_path, ref)     # in the flow: a FAIL with the reason
    assert res["verdict"] == "FAIL" and where in res["first"][0]


def test_a_port_without_complement_is_named(tmp_path):
    nl = _chain4(tmp_path, lambda t: t.replace(
        "output y, y_n;", "output y, y_x;").replace(
        "(a, a_n, b, b_n, y, y_n,", "(a, a_n, b, b_n, y, y_x,").replace(
        ".Y_N(y_n)", ".Y_N(y_x)"))
    with pytest.raises(logic.FunctionError) as e:
        logic.pairs(nl)
    assert "chain4.v:8: port y has no complement rail y_n" in str(e.value)


def test_cli_stops_on_a_bad_reference_before_pnr(tmp_path, capsys):
    nl, _ = _fa(tmp_path)
    ref = tmp_path / "ref.csv"
    ref.write_text("a,b,ci,s_q\n")
    out = tmp_path / "block"
    assert flow.main([str(nl.path), FA, "--out", str(out),
                      "--reference", str(ref)]) == 1
    assert "ref.csv:1: the header must name" in capsys.readouterr().err
    assert not out.exists()


# ------------------------------------------------------------ in the flow
def test_the_flow_reports_the_function_verdict(fa_block):
    """P&R, kit DRC, LVS and the function against the FA's arithmetic, all
    in result.json; a FAIL verdict fails the flow."""
    d, res = fa_block
    saved = json.loads((d / "result.json").read_text())
    assert saved["function"] == "pass", saved
    fc = saved["function_check"]
    assert fc["against"].startswith("reference ") and \
        fc["against"].endswith("zadiab_fa_ref.v")
    assert fc["vectors"] == 8 and fc["failures"] == 0
    assert fc["latency"] == {"s_q": 1, "co_q": 1}
    assert (d / "function" / "tb.v").exists()
    assert flow.passed(saved)
    assert not flow.passed(dict(saved, function="FAIL"))
