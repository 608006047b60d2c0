"""The block flow's electrical rule check (zadiab.block.erc): netlists that
LVS cannot catch (its schematic is made from the same netlist) are refused
before place and route, every error with file and line, all at once, and
nothing is written for them.  The good netlists are in tests/cases/block/;
each damaged copy is one of them with the edits DAMAGED names.  None of
these run P&R but one: the netlist whose ports are renamed by assign goes
through the whole flow (kit DRC and LVS)."""
import re
import shutil

import pytest

from zadiab import pipeline
from zadiab.block import allcells, erc, flow, netlist
from zadiab.block.netlist import NetlistError
from zadiab.library import ROOT

CASES = ROOT / "tests" / "cases" / "block"


@pytest.fixture(scope="module")
def lib(tmp_path_factory):
    """A build directory holding only the library LEF (the views' copy):
    enough for the flow to read and check a netlist."""
    d = tmp_path_factory.mktemp("lib")
    (d / "lef").mkdir()
    shutil.copyfile(ROOT / "views" / "zadiab.lef", d / "lef" / "zadiab.lef")
    return d


@pytest.fixture(scope="module")
def pins():
    return netlist.lef_pins((ROOT / "views" / "zadiab.lef").read_text())


def refused(path, lib):
    """The flow's errors for a netlist; its output folder never made."""
    out = path.parent / "out"
    with pytest.raises(NetlistError) as e:
        flow.run(path, out=out, build_dir=lib, log=lambda *a: None)
    assert not out.exists()
    return str(e.value).splitlines()


def errors(path, pins):
    return erc.errors(netlist.read(path, pins=pins), pins)


def damaged(base, edits, tmp_path, name="damaged.v"):
    """A copy of tests/cases/block/<base> with every (old, new) replaced."""
    text = (CASES / base).read_text()
    for old, new in edits:
        assert old in text, old
        text = text.replace(old, new)
    p = tmp_path / name
    p.write_text(text)
    return p


def clk(k):
    return f".VPC(vpc{k}), .DISCHG(dis{k}), .EVAL(ev{k}), .CX(cx{k})"


def before_u1(line):
    """An instance line put before good.v's u1."""
    return ("  zadiab_cssal_and2_x1 u1",
            f"  {line};\n  zadiab_cssal_and2_x1 u1")


def u0b(y, y_n):
    """A second phase-0 stage on good.v's input a."""
    return before_u1(f"zadiab_cssal_invbuf_x1 u0b (.A(a), .A_N(a_n), "
                     f".Y({y}), .Y_N({y_n}), {clk(0)})")


def wires(*lines):
    return ("  wire s1, s1_n, s2, s2_n;\n", "".join(f"  {w};\n"
                                                  for w in lines))


#: good.v's output pair made one output, y_n's driver on d_n
ONE_OUTPUT = [("b_n, y, y_n,", "b_n, y,"), ("output y, y_n;", "output y;")]


# ------------------------------------------------------------ good netlists
@pytest.mark.parametrize("name", ["good.v", "many.v", "ring.v",
                                  "clock_attribute.v", "assign_port.v"])
def test_good_netlist_passes(name, pins):
    assert errors(CASES / name, pins) == []


def test_unused_output_declared_unused_passes(pins, tmp_path):
    p = damaged("good.v", ONE_OUTPUT + [
        (".Y_N(y_n)", ".Y_N(d_n)"),
        wires("wire s1, s1_n, s2, s2_n", "(* unused *) wire d_n")], tmp_path)
    assert errors(p, pins) == []


def test_demo_and_test_netlists_pass(pins, tmp_path):
    paths = [ROOT / "tests" / "data" / "chain.v",
             ROOT / "tests" / "data" / "chain4.v"]
    for name, make in pipeline.DESIGNS.items():
        p = tmp_path / f"{name}.v"
        p.write_text(pipeline.verilog(make())[0])
        paths.append(p)
    p = tmp_path / "every_cell.v"
    p.write_text(allcells.verilog(sorted((ROOT / "netlists").glob(
        "*/*.cdl"))))
    paths.append(p)
    for p in paths:
        assert errors(p, pins) == [], p


# ------------------------------------------------------------ damaged
#: case -> (base netlist, edits, every error as (line, message))
DAMAGED = {
    "double_driver": ("good.v", [
        wires("wire s1, s1_n, s2, s2_n", "(* unused *) wire x_n"),
        u0b("s1", "x_n")],
        [(11, "net s1 has 2 drivers: u0.Y (line 10), u0b.Y (line 11)")]),
    "undriven_input_net": ("good.v", [(".B_N(b_n)", ".B_N(bx_n)")], [
        (10, "net bx_n is read by u1.B_N (line 10) but nothing drives it "
         "(no cell output, no input port)")]),
    "input_pin_left_out": ("good.v", [(".B(b), .B_N(b_n), ", "")], [
        (10, "instance u1: input pin(s) B, B_N of zadiab_cssal_and2_x1 not "
         "connected")]),
    "inout_port": ("good.v", [("(* phase = 0 *) input b", "inout b")], [
        (5, f"inout port {p}: a block's signal ports are inputs or outputs")
        for p in ("b", "b_n")]),
    # A from u0's Y, A_N from u0b's Y_N
    "wrong_rails": ("good.v", [
        wires("wire s1, s2, s2_n, t_n", "(* unused *) wire s1_n, t"),
        u0b("t", "t_n"), (".A_N(s1_n), .B(b)", ".A_N(t_n), .B(b)")], [
        (12, "instance u1: A/A_N are not one dual-rail pair: A reads s1 "
         "from u0.Y (line 10), A_N reads t_n from u0b.Y_N (line 11) (both "
         "rails come from one driver's Y and Y_N, or from the input ports n "
         "and n_n)")]),
    # t5 of phase 2 reads u4 of phase 0
    "phase_2_reads_phase_0": ("many.v", [
        ("t5 (.A(s5), .A_N(s5_n)", "t5 (.A(s4), .A_N(s4_n)")], [
        (17, "instance t5 (phase 2) reads u4 (phase 0, line 15), two "
         "phases back: a stage of phase 2 reads only phase 1")]),
    "own_phase": ("good.v", [(clk(2) + ");", clk(1) + ");")], [
        (11, "instance u2 (phase 1) reads u1 (phase 1, line 10), its own "
         "phase: a stage of phase 1 reads only phase 0")]),
    # of many.v's twelve stages only t5 moves, to the next phase: one error
    "one_stage_off_by_one_phase": ("many.v", [
        ("(z5_n), " + clk(2), "(z5_n), " + clk(3))], [
        (17, "instance t5 (phase 3) reads u5 (phase 1, line 16), two "
         "phases back: a stage of phase 3 reads only phase 2")]),
    "input_port_read_by_two_phases": ("good.v", [
        ("(* phase = 0 *) input b", "input b"),
        wires("wire s1, s1_n, s2, s2_n", "(* unused *) wire q, q_n"),
        before_u1("zadiab_cssal_and2_x1 u0b (.A(a), .A_N(a_n), .B(b), "
                  f".B_N(b_n), .Y(q), .Y_N(q_n), {clk(0)})")], [
        (5, f"input port {p} states no phase and is read by stages of "
         "phases 0 (u0b, line 11), 1 (u1, line 12): declare it (* phase = "
         "k *)") for p in ("b", "b_n")]),
    "clocks_without_phase": ("clock_attribute.v", [
        ("  (* phase = 3 *)\n", "")], [
        (5, "clocks pb, db, eb, cb: no phase: state it on their "
         "declaration, (* phase = k *), or end the VPC net's name in it "
         "(pb -> vpc0 .. vpc3)")]),
    "phase_out_of_range": ("good.v", [
        ("(* phase = 0 *)", "(* phase = 5 *)"), ("vpc2", "vpc4"),
        ("dis2", "dis4"), ("ev2", "ev4"), ("cx2", "cx4")], [
        (5, "input port b: phase 5 is not one of 0..3"),
        (5, "input port b_n: phase 5 is not one of 0..3"),
        (6, "clocks vpc4, dis4, ev4, cx4: phase 4 is not one of 0..3")]),
    "two_clocks_one_phase": ("clock_attribute.v", [
        ("(* phase = 3 *)", "(* phase = 2 *)")], [
        (6, "clocks pb, db, eb, cb and pa, da, ea, ca are both phase 2")]),
    "clocks_disagree": ("clock_attribute.v", [
        ("input pa, da, ea, ca;", "input pa, da;\n  (* phase = 1 *) input "
         "ea, ca;")], [
        (4, "clocks of one phase state different phases: pa 2, da 2, ea 1, "
         "ca 1")]),
    # ring.v's loop of four stages cut to three: u0 -> u1 -> u3
    "loop_not_a_whole_period": ("ring.v", [
        (f"  zadiab_cssal_invbuf_x1 u2 (.A(s1), .A_N(s1_n), .Y(s2), "
         f".Y_N(s2_n), {clk(2)});\n", ""),
        ("u3 (.A(s2), .A_N(s2_n)", "u3 (.A(s1), .A_N(s1_n)")], [
        (8, "feedback loop u0 -> u1 -> u3 -> u0 is 3 stage(s) long, not a "
         "multiple of the 4 phases: its data would come back on the wrong "
         "phase"),
        (10, "instance u3 (phase 3) reads u1 (phase 1, line 9), two phases "
         "back: a stage of phase 3 reads only phase 2")]),
    "unread_output": ("good.v", ONE_OUTPUT + [(".Y_N(y_n)", ".Y_N(d_n)")], [
        (11, "instance u2: output Y_N drives d_n, which nothing reads and is "
         "no output port (declare '(* unused *) wire d_n;' if meant)")]),
    "unconnected_output": ("good.v", ONE_OUTPUT + [(", .Y_N(y_n)", "")], [
        (11, "instance u2: output(s) Y_N not connected (connect each to a "
         "net declared '(* unused *) wire' if meant)")]),
    "unused_net_that_is_read": ("good.v", [
        wires("wire s1, s1_n, s2", "(* unused *) wire s2_n")], [
        (9, "net s2_n is declared (* unused *) but u2.A_N (line 12) reads "
         "it")]),
    "bad_assign": ("assign_port.v", [("assign y = yo;", "assign y = ~yo;")],
                   [(10, "assign 'y = ~yo': only 'assign net = net;' "
                     "between two plain net names is supported (no "
                     "constants, operators, bits or concatenations)")]),
    "assign_joining_driven_nets": ("good.v", [
        wires("wire s1, s1_n, s2, s2_n, t", "(* unused *) wire t_n"),
        u0b("t", "t_n"),
        before_u1("assign s1 = t")], [
        (12, "assign s1 = t joins driven nets: s1 by u0.Y (line 10), t by "
         "u0b.Y (line 11)")]),
    "assign_joining_two_ports": ("assign_port.v", [
        ("assign y = yo;", "assign y = a;")], [
        (10, "assign y = a joins the ports y and a (a block's ports are "
         "nets of their own: put a stage between them)")]),
}


@pytest.mark.parametrize("case", DAMAGED)
def test_damaged_netlist_is_refused(case, lib, tmp_path):
    base, edits, want = DAMAGED[case]
    p = damaged(base, edits, tmp_path)
    assert refused(p, lib) == [f"{p}:{line}: {msg}" for line, msg in want]


def test_a_refused_netlist_leaves_an_earlier_output_alone(lib, tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    (out / "keep").write_text("x")
    p = damaged("good.v", [(".B_N(b_n)", ".B_N(bx_n)")], tmp_path)
    with pytest.raises(NetlistError):
        flow.run(p, out=out, build_dir=lib)
    assert [q.name for q in out.iterdir()] == ["keep"]


# ------------------------------------------------------------ assign
def test_assign_renaming_ports_is_one_net(pins):
    """Internal names assigned to ports become the ports, for P&R and
    LVS alike."""
    nl = netlist.read(CASES / "assign_port.v", pins=pins)
    assert erc.errors(nl, pins) == []
    u0, u1 = nl.insts
    assert (u0.conns["A"], u0.conns["A_N"]) == ("a", "a_n")
    assert (u1.conns["Y"], u1.conns["Y_N"]) == ("y", "y_n")
    v = netlist.verilog(nl)
    assert not re.search(r"^\s*assign\b|\bai\b|\byo\b", v, re.M), v


def test_assign_renaming_ports_through_the_flow(built, tmp_path):
    """The full flow on it: routed, kit DRC 0, kit LVS match, and the P&R
    netlist and the CDL on the ports' names."""
    out, _ = built
    d = tmp_path / "assign_port"
    res = flow.run(CASES / "assign_port.v", out=d, build_dir=out,
                   log=lambda *a: None)
    assert res["ok"], res
    assert res["kit_drc"] == {}, res["kit_drc"]
    assert res["kit_lvs"] == "match", res
    assert not re.search(r"^\s*assign\b", (d / "assign_port.v").read_text(),
                         re.M)
    cdl = (d / "assign_port.cdl").read_text()
    assert "Xu0 a a_n s s_n " in cdl and "Xu1 s s_n y y_n " in cdl
