"""The demonstrator's pipelined netlists (full adder, 4-bit ripple-carry and
carry-lookahead adders) add correctly, at the latency their number of
stages gives, under Icarus with our Verilog views."""
import random
import subprocess

import pytest

from zadiab import pipeline
from zadiab.library import ROOT

CELLS_V = [ROOT / "views" / "zadiab_cssal.v", ROOT / "views" / "zadiab_row.v"]
T = 100.0        # ns


def make_testbench(design, stats, width, vectors):
    """Apply a vector before phase 0 rises each cycle; read the sum before
    the last stage's power clock falls, ``stages`` phases later."""
    ins = [f"a{i}" for i in range(width)] + [f"b{i}" for i in range(width)]
    if width == 1:
        ins = ["a", "b"]
    last = stats["stages"]
    q = T / 4
    lines = ["`timescale 1ns/1ps", "module tb;"]
    regs = ins + ["ci"]
    lines.append("  reg " + ", ".join(regs) + ";")
    lines.append("  reg vpc0=0, vpc1=0, vpc2=0, vpc3=0;")
    outs = ([f"s{i}_q" for i in range(width)] if width > 1 else ["s_q"]) + \
        ["co_q"]
    lines.append("  wire " + ", ".join(o + s for o in outs for s in
                                       ("", "_n")) + ";")
    for k in range(4):
        # phase k first rises at T + k q, so the first vector is in place
        lines.append(f"  always begin #{T + k * q}; forever begin vpc{k} = "
                     f"1; #{T / 2}; vpc{k} = 0; #{T / 2}; end end")
    conn = [f".{p}({p}), .{p}_n(~{p})" for p in regs]
    conn += [f".{o}({o}), .{o}_n({o}_n)" for o in outs]
    conn += [f".vpc{k}(vpc{k}), .dis{k}(1'b0), .ev{k}(1'b0), .cx{k}(1'b0)"
             for k in stats["phases"]]
    lines.append(f"  {design} dut ({', '.join(conn)});")
    lines.append("  integer errors = 0;")
    lines.append("  initial begin")
    now = 0.0
    for j, (a, b, c) in enumerate(vectors):
        t_in = (j + 1) * T - q            # a phase before phase 0 rises
        lines.append(f"    #{t_in - now};")
        now = t_in
        if width > 1:
            for i in range(width):
                lines.append(f"    a{i} = {(a >> i) & 1}; b{i} = "
                             f"{(b >> i) & 1};")
        else:
            lines.append(f"    a = {a}; b = {b};")
        lines.append(f"    ci = {c};")
    lines.append("  end")
    # checker: sample each result just before its stage's clock falls
    lines.append("  initial begin")
    now = 0.0
    for j, (a, b, c) in enumerate(vectors):
        t_out = (j + 1) * T + (last - 1) * q + 0.45 * T
        want = a + b + c
        s_bits = " , ".join(f"s{i}_q" for i in reversed(range(width))) \
            if width > 1 else "s_q"
        lines.append(f"    #{t_out - now};")
        now = t_out
        lines.append(f"    if ({{co_q, {s_bits}}} !== {want}) begin errors "
                     f"= errors + 1; $display(\"MISMATCH cycle {j}: got %b "
                     f"want {want}\", {{co_q, {s_bits}}}); end")
    lines.append('    $display("ERRORS %0d", errors); $finish;')
    lines.append("  end")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("name,width", [("zadiab_fa", 1),
                                        ("zadiab_rca4", 4),
                                        ("zadiab_cla4", 4)])
def test_pipelined_adder_adds(name, width, tmp_path):
    text, st = pipeline.verilog(pipeline.DESIGNS[name]())
    rnd = random.Random(7)
    vecs = [(rnd.randrange(2 ** width), rnd.randrange(2 ** width),
             rnd.randrange(2)) for _ in range(24)]
    (tmp_path / "dut.v").write_text(text)
    (tmp_path / "tb.v").write_text(make_testbench(name, st, width, vecs))
    subprocess.run(["iverilog", "-g2012", "-o", "sim", *map(str, CELLS_V),
                    "dut.v", "tb.v"], cwd=tmp_path, check=True)
    out = subprocess.run(["vvp", "sim"], cwd=tmp_path, capture_output=True,
                         text=True).stdout
    assert "ERRORS 0" in out, out[-2000:]


def test_a_wrong_netlist_is_caught(tmp_path):
    """An RCA with one carry complement swapped adds wrongly."""
    text, st = pipeline.verilog(pipeline.DESIGNS["zadiab_rca4"]())
    bad = text.replace(".C(c1), .C_N(c1_n)", ".C(c1_n), .C_N(c1)", 1)
    assert bad != text
    rnd = random.Random(3)
    vecs = [(rnd.randrange(16), rnd.randrange(16), rnd.randrange(2))
            for _ in range(16)]
    (tmp_path / "dut.v").write_text(bad)
    (tmp_path / "tb.v").write_text(make_testbench("zadiab_rca4", st, 4, vecs))
    subprocess.run(["iverilog", "-g2012", "-o", "sim", *map(str, CELLS_V),
                    "dut.v", "tb.v"], cwd=tmp_path, check=True)
    out = subprocess.run(["vvp", "sim"], cwd=tmp_path, capture_output=True,
                         text=True).stdout
    assert "ERRORS 0" not in out
