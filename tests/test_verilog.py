"""Verilog views under Icarus: every cell's truth table, null token and x on
a non-complementary pair, with and without -gspecify; the specify paths
alone delay the outputs; each output pin's delay is its own, per edge; a
four-phase pipeline passes a stream of tokens through in one period; a
damaged AND2 (rails of A swapped) fails; the committed views of every style
(views/zadiab_<style>.v) are current, and one delay off in one is stale."""
import itertools
import re
import shutil
import subprocess

import pytest

from zadiab import cdl, functions, verilog
from zadiab.library import ROOT, netlist_paths



def test_icarus_is_installed():  # (also in test_tools)
    """The Verilog views are checked under Icarus: without it, fail."""
    assert shutil.which("iverilog") and shutil.which("vvp"), \
        "Icarus Verilog (iverilog, vvp) is not on PATH"

VIEWS = ROOT / "views" / "zadiab_cssal.v"
#: every cell with logic (CSSAL and the row's tie and buffers)
PATHS = [p for p in netlist_paths()
         if cdl.read(p).function not in functions.NO_LOGIC]
TCQ = verilog.DEFAULT_TCQ_NS
#: Power-clock period of the testbenches (ns); T/4 leaves room for tcq.
PERIOD = 20.0
#: How far before/after edge + tcq the outputs are looked at (ns).
MARGIN = 0.1
#: Inputs change this long before the rising edge (more than the setup).
SETTLE = 1.0
#: Tokens streamed through the pipeline.
STREAM = list(itertools.product((0, 1), repeat=3)) + [(1, 1, 0), (0, 1, 1)]


def _cell(name):
    return cdl.read(next(p for p in PATHS if p.stem == name))


def _simulate(tmp_path, sources: dict, specify: bool) -> str:
    for name, text in sources.items():
        (tmp_path / name).write_text(text)
    exe = tmp_path / "sim.vvp"
    flags = ["-gspecify"] if specify else []
    subprocess.run(["iverilog", "-g2012", *flags, "-o", str(exe),
                    *sorted(sources)], cwd=tmp_path, check=True,
                   capture_output=True, text=True)
    r = subprocess.run(["vvp", "-n", str(exe)], cwd=tmp_path, check=True,
                       capture_output=True, text=True)
    return r.stdout


def _pins(cell, values: dict) -> str:
    return "; ".join(f"{p} = 1'b{v}" for p, v in values.items())


def truth_bench(cell) -> str:
    """A testbench that drives every input vector as valid dual-rail data,
    then each pair null (00) and both-1 (11), and prints MISMATCH for every
    output that differs from zadiab.functions (or changes before tcq)."""
    ins, f = functions.spec(cell)
    conn = ", ".join(f".{p}({p})" for p in verilog.ports(cell))
    regs = [p for p in verilog.ports(cell) if p not in ("Y", "Y_N")]
    null = dict.fromkeys((r for x in ins for r in (x, x + "_N")), 0)
    out = [verilog.TIMESCALE, "module tb;",
           f"  reg {', '.join(regs)};", "  wire Y, Y_N;",
           f"  {cell.name} dut ({conn});",
           "  task check(input [1:0] want, input [255:0] what);",
           "    if ({Y, Y_N} !== want) $display(\"MISMATCH %0s: Y Y_N = "
           "%b%b, want %b at %0.3f\", what, Y, Y_N, want, $realtime);",
           "  endtask",
           "  initial begin",
           f"    VPC = 0; DISCHG = 0; EVAL = 0; {_pins(cell, null)};",
           f"    #({PERIOD / 2 - SETTLE});"]
    cases = []
    for bits in itertools.product((0, 1), repeat=len(ins)):
        v = {}
        for x, b in zip(ins, bits):
            v[x], v[x + "_N"] = b, 1 - b
        y = f(*bits)
        cases.append((v, f"2'b{y}{1 - y}", "".join(map(str, bits))))
    for x in ins:            # one pair null or both 1, the others valid
        for bad in (0, 1):
            v = {}
            for r in ins:
                v[r], v[r + "_N"] = 1, 0
            v[x] = v[x + "_N"] = bad
            cases.append((v, "2'bxx", f"{x}={bad}{bad}"))
    for v, want, what in cases:
        out += [f"    {_pins(cell, v)};",
                f"    #({SETTLE}) VPC = 1;",
                f"    #({TCQ - MARGIN}) check(2'b00, \"{what} before tcq\");",
                f"    #({2 * MARGIN}) check({want}, \"{what}\");",
                f"    #({PERIOD / 2 - TCQ - MARGIN}) VPC = 0;",
                f"    #({TCQ - MARGIN}) check({want}, \"{what} held\");",
                f"    #({2 * MARGIN}) check(2'b00, \"{what} null\");",
                f"    #({PERIOD / 2 - TCQ - MARGIN - SETTLE});"]
    # the first vector starts from x (nothing evaluated yet): not a mismatch
    out[out.index(f"    #({SETTLE}) VPC = 1;") + 1] = f"    #({TCQ - MARGIN});"
    out += ["    $display(\"DONE\");", "    $finish;", "  end",
            "endmodule", ""]
    return "\n".join(out)


def run_truth(tmp_path, cell, model: str, specify: bool) -> list:
    """The MISMATCH lines of the truth-table bench (asserts it finished)."""
    text = _simulate(tmp_path, {"cells.v": verilog.TIMESCALE + "\n" + model,
                                "tb.v": truth_bench(cell)}, specify)
    assert "DONE" in text.splitlines(), text
    return [s for s in text.splitlines() if s.startswith("MISMATCH")]


@pytest.mark.parametrize("specify", [False, True], ids=["plain", "specify"])
@pytest.mark.parametrize("path", PATHS, ids=lambda p: p.stem)
def test_truth_table(tmp_path, path, specify):
    cell = cdl.read(path)
    assert run_truth(tmp_path, cell, verilog.module(cell), specify) == []


def _swap_rails(text: str, module: str, pin: str) -> str:
    """The named module with the true and complement rails of one input
    swapped inside the model (its port declarations left as they are)."""
    head, _, tail = text.partition(f"module {module} (")
    body, _, rest = tail.partition("endmodule")
    swap = {pin: pin + "_N", pin + "_N": pin}
    lines = [s if re.match(r"\s*(input|output|inout)\b", s) else
             re.sub(rf"\b({pin}|{pin}_N)\b", lambda m: swap[m.group(1)], s)
             for s in body.split("\n")]
    return head + f"module {module} (" + "\n".join(lines) + "endmodule" + rest


def test_and2_with_a_rails_swapped_fails(tmp_path):
    cell = _cell("zadiab_cssal_and2_x1")
    bad = _swap_rails(verilog.module(cell), cell.name, "A")
    assert bad != verilog.module(cell)
    mism = run_truth(tmp_path, cell, bad, specify=False)
    assert any(re.search(r"MISMATCH \d\d:", s) for s in mism), mism


def test_specify_paths_delay_outputs(tmp_path):
    """Without the intra-assignment delays the outputs change at the clock
    edge, unless -gspecify turns the specify paths on: then tcq later."""
    cell = _cell("zadiab_cssal_xor2_x1")
    text = verilog.module(cell)
    bare = re.sub(r"<= #\((?:[^()]|\([^()]*\))*\) ", "<= ", text)
    assert bare.count("<= ") == 4 and "<= #" not in bare
    assert run_truth(tmp_path, cell, bare, specify=True) == []
    assert any("before tcq" in s for s in
               run_truth(tmp_path, cell, bare, specify=False))


def test_tcq_is_a_parameter(tmp_path):
    """The generator's tcq reaches the model: a model generated with twice
    the delay fails the bench that expects the default."""
    cell = _cell("zadiab_cssal_invbuf_x1")
    slow = verilog.module(cell, tcq_ns=2 * TCQ)
    for name in verilog.DELAYS.values():
        assert f"parameter real {name} = {2 * TCQ:.3f};" in slow
    for specify in (False, True):
        assert run_truth(tmp_path, cell, slow, specify) != []


@pytest.mark.parametrize("specify", [False, True], ids=["plain", "specify"])
def test_each_pin_and_edge_has_its_own_delay(tmp_path, specify):
    """Y's cell_rise alone doubled: of the valid vectors only those whose Y
    is 1 come late (Y's return to null too: at its cell_rise after VPC
    falls); the same arcs for both edges pass."""
    cell = _cell("zadiab_cssal_and2_x1")
    _, f = functions.spec(cell)
    same = {p: {"cell_rise": TCQ, "cell_fall": TCQ} for p in ("Y", "Y_N")}
    assert run_truth(tmp_path, cell, verilog.module(cell, same),
                     specify) == []
    late = {**same, "Y": {"cell_rise": 2 * TCQ, "cell_fall": TCQ}}
    text = verilog.module(cell, late)
    assert "(posedge VPC => (Y +: f)) = (y_rise, y_fall);" in text
    mism = run_truth(tmp_path, cell, text, specify)
    late_vectors = {"".join(map(str, v)) for v in
                    itertools.product((0, 1), repeat=2) if f(*v)}
    valid = {m.group(1) for m in (re.match(r"MISMATCH ([01]+)\b", s)
                                  for s in mism) if m}
    assert valid == late_vectors, mism


#: (cell, phase, its A input, its B input or None): the pipeline under test.
PIPE = [("zadiab_cssal_invbuf_x1", 0, "a", None),
        ("zadiab_cssal_and2_x1", 1, "s0", "b1"),
        ("zadiab_cssal_xor2_x1", 2, "s1", "b2"),
        ("zadiab_cssal_invbuf_x1", 3, "s2", None)]


def pipeline_bench() -> str:
    """Four cells on phases 0..3; the testbench drives a (as a phase-3
    stage would), b1 (phase 0) and b2 (phase 1) with the tokens of STREAM
    and prints IN (time a was driven, value) and OUT (every output change)."""
    q = PERIOD / 4
    out = [verilog.TIMESCALE, "module tb;",
           "  reg [3:0] vpc = 0;",
           "  reg a = 0, a_N = 0, b1 = 0, b1_N = 0, b2 = 0, b2_N = 0;",
           "  wire s0, s0_N, s1, s1_N, s2, s2_N, y, y_N;"]
    for k, (name, ph, ia, ib) in enumerate(PIPE):
        y = "y" if k == len(PIPE) - 1 else f"s{k}"
        b = f", .B({ib}), .B_N({ib}_N)" if ib else ""
        out.append(f"  {name} u{k} (.A({ia}), .A_N({ia}_N){b}, .Y({y}), "
                   f".Y_N({y}_N), .VPC(vpc[{ph}]), .DISCHG(1'b0), "
                   ".EVAL(1'b0));")
    # phase k rises k*T/4 after phase 0 (first at T); phase 3 starts one
    # quarter earlier, at 3T/4, as the stage that drives the first token
    for ph in range(4):
        out += [f"  initial begin #({PERIOD + ((ph + 1) % 4 - 1) * q});",
                f"    forever begin vpc[{ph}] = 1; #({PERIOD / 2}); "
                f"vpc[{ph}] = 0; #({PERIOD / 2}); end",
                "  end"]
    sources = [("a", 3, [t[0] for t in STREAM]),
               ("b1", 0, [t[1] for t in STREAM]),
               ("b2", 1, [t[2] for t in STREAM])]
    for sig, ph, vals in sources:
        out.append("  initial begin")
        for v in vals:       # valid tcq after the rise, null after the fall
            show = (f" $display(\"IN %0.3f {v}\", $realtime);"
                    if sig == "a" else "")
            out += [f"    @(posedge vpc[{ph}]) #({TCQ}) "
                    f"{{{sig}, {sig}_N}} = 2'b{v}{1 - v};{show}",
                    f"    @(negedge vpc[{ph}]) #({TCQ}) "
                    f"{{{sig}, {sig}_N}} = 2'b00;"]
        out.append("  end")
    out += ["  always @(y or y_N) $display(\"OUT %0.3f %b%b\", $realtime, "
            "y, y_N);",
            f"  initial begin #({PERIOD * (len(STREAM) + 3)}); "
            "$display(\"DONE\"); $finish; end",
            "endmodule", ""]
    return "\n".join(out)


@pytest.mark.parametrize("specify", [False, True], ids=["plain", "specify"])
def test_pipeline_four_phases(tmp_path, specify):
    text = _simulate(tmp_path, {"cells.v": verilog.library("cssal"),
                                "tb.v": pipeline_bench()}, specify)
    lines = text.splitlines()
    assert "DONE" in lines, text
    ins = [(float(t), int(v)) for _, t, v in
           (s.split() for s in lines if s.startswith("IN "))]
    tokens = [(float(t), yy) for _, t, yy in
              (s.split() for s in lines if s.startswith("OUT "))
              if yy in ("10", "01")]
    assert len(ins) == len(STREAM)
    want = [(t + PERIOD, "10" if (a & b1) ^ b2 else "01")
            for (t, _), (a, b1, b2) in zip(ins, STREAM)]
    assert [(round(t, 3), y) for t, y in tokens] == \
        [(round(t, 3), y) for t, y in want], text
    assert len({y for _, y in want}) == 2          # both values streamed


#: every style of the library: a folder of netlists each
STYLES = sorted(p.name for p in (ROOT / "netlists").iterdir() if p.is_dir())


@pytest.mark.parametrize("style", STYLES)
def test_views_verilog_is_current(style):
    path = ROOT / "views" / f"zadiab_{style}.v"
    assert path.read_text() == verilog.from_liberty(style), \
        f"{path.name} is stale: run make views"


@pytest.mark.parametrize("style", STYLES)
def test_a_view_with_one_delay_off_is_stale(style):
    """One cell's cell_rise in the committed view one picosecond off no
    longer matches its regeneration."""
    text = (ROOT / "views" / f"zadiab_{style}.v").read_text()
    m = re.search(r"parameter real y_rise = (\d+\.(\d+));", text)
    assert m, "no delay parameter"
    off = f"{float(m.group(1)) + 0.001:.{len(m.group(2))}f}"
    damaged = text[:m.start(1)] + off + text[m.end(1):]
    assert damaged != text
    assert damaged != verilog.from_liberty(style)
