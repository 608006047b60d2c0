"""The sized schematics on the characterisation's benches.

The build's sized CDL becomes an ngspice subcircuit with every device
parameter kept; every CSSAL cell with Cx, on its sized schematic with ideal
inputs, is simulated here (typical corner, 10 MHz) and its NED is within
``shortfalls.SCH_IDEAL_NED_MAX`` or it is a row of reports/shortfalls.md;
the committed reports/security.csv carries the schematic benches' figures
for every cell and every corner/frequency row (a copy with one dropped
fails)."""
import csv

import pytest

from zadiab import shortfalls
from zadiab.char import bench, pex, run, schematic, security

CELLS = run.cssal_cx()
CORNER, FREQ = "typ", 10e6


def test_sized_cdl_becomes_subcircuit_instances_with_every_parameter():
    text = ("* a comment\n.SUBCKT c A Y VSS\n*.PININFO A:I Y:O VSS:B\n"
            "MN1 Y A VSS VSS sg13_hv_nmos w=0.600u l=0.450u ng=2 m=1\n"
            "+ as=0.2p ad=0.3p ps=1.6u pd=2.2u\n"
            "MN1_f2 Y A VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1\n"
            ".ENDS\n")
    out = schematic.to_spice(text)
    assert out.splitlines() == [
        ".SUBCKT c A Y VSS",
        "XMN1 Y A VSS VSS sg13_hv_nmos w=0.600u l=0.450u ng=2 m=1 "
        "as=0.2p ad=0.3p ps=1.6u pd=2.2u",
        "XMN1_f2 Y A VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1",
        ".ENDS"]


def test_a_line_that_is_no_device_is_refused():
    with pytest.raises(schematic.SchematicError):
        schematic.to_spice(".SUBCKT c A\nR1 A 0 1k\n.ENDS\n")


def test_ports_are_the_cdl_subckt_line(built, tmp_path):
    out, _ = built
    cell = "zadiab_cssal_and2_x1"
    nets = schematic.netlists([cell], out, tmp_path)
    head = next(x for x in (out / "cdl" / f"{cell}.cdl").read_text()
                .splitlines() if x.upper().startswith(".SUBCKT"))
    assert pex.ports(nets[cell], cell) == head.split()[2:]


@pytest.fixture(scope="module")
def ideal(built, tmp_path_factory):
    """Every CSSAL cell with Cx on its sized schematic, ideal inputs,
    simulated: bench key -> CellResult."""
    out, _ = built
    d = tmp_path_factory.mktemp("sch")
    nets = schematic.netlists(sorted(set(CELLS) | {bench.DRIVER}), out,
                              d / "sch")
    benches = [run.make_bench(c, "ideal") for c in CELLS]
    res = run.corner_session(CORNER, benches, [FREQ], None, d / "run",
                             sch=nets)
    return {b.cell: res[run.fname(CORNER, FREQ)][b.key] for b in benches}


def _listed(cell) -> bool:
    return f"| Schematic NED of `{cell}` |" in shortfalls.OUT.read_text()


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_with_ideal_inputs_is_balanced_or_a_shortfall(ideal, cell):
    r = ideal[cell]
    assert r.fails == [], r.fails
    assert None not in r.outputs
    if shortfalls.ideal_ned_ok(r.ned):
        assert not _listed(cell), "met, but still listed as a shortfall"
    else:
        assert _listed(cell), (f"{cell}: schematic NED {r.ned:.4f} with "
                               "ideal inputs, not in reports/shortfalls.md")


def test_the_ned_limit_fails_just_past_it():
    lim = shortfalls.SCH_IDEAL_NED_MAX
    assert lim == 0.01
    assert shortfalls.ideal_ned_ok(0.0099)
    assert shortfalls.ideal_ned_ok(lim)
    assert not shortfalls.ideal_ned_ok(0.0101)


def test_a_cell_above_the_limit_is_a_shortfall_row(tmp_path):
    rows = [{"cell": f"zadiab_cssal_{n}_x1", "style": "cssal",
             "corner": "typ", "frequency_mhz": "10", "ideal_ned": v}
            for n, v in (("good", "0.0099"), ("bad", "0.0101"),
                         ("none", ""))]
    with open(tmp_path / "security.csv", "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=list(rows[0]))
        w.writeheader()
        w.writerows(rows)
    got = shortfalls.schematic_balance(tmp_path)
    assert [(r[0], r[2]) for r in got] == [
        ("Schematic NED of `zadiab_cssal_bad_x1`", "NED 0.0101"),
        ("Schematic NED of `zadiab_cssal_none_x1`", "not measured")]


SCH_COLUMNS = ("sch_mean_e_fj", "sch_ned", "sch_nsd", "ideal_mean_e_fj",
               "ideal_ned", "ideal_nsd")


def missing_schematic(rows) -> list:
    """(cell, corner, frequency) of the rows without a schematic figure."""
    bad = []
    for r in rows:
        for k in SCH_COLUMNS:
            try:
                float(r.get(k) or "")
            except ValueError:
                bad.append((r["cell"], r["corner"], r["frequency_mhz"], k))
    return bad


def _committed():
    with open(security.CSV, newline="") as fh:
        return list(csv.DictReader(fh))


def test_security_csv_has_schematic_figures_for_every_row():
    rows = _committed()
    cells = {r["cell"] for r in rows}
    assert set(CELLS) <= cells
    assert missing_schematic(rows) == []
    # every corner and frequency the extracted figures have
    assert {(r["corner"], r["frequency_mhz"]) for r in rows} == {
        (c, f"{f / 1e6:g}") for c in bench.CORNERS for f in run.FREQS}


def test_a_row_without_its_schematic_figure_fails():
    rows = _committed()
    rows[3]["sch_ned"] = ""
    assert missing_schematic(rows) == [(rows[3]["cell"], rows[3]["corner"],
                                        rows[3]["frequency_mhz"], "sch_ned")]
