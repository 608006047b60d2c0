"""Datasheets: pages of a cell of every style (CSSAL, CSSAL without Cx,
2N-2N2P, ECRL, SyAL, a row cell) written from the session's build into a
temporary folder, the frequency sweep and current traces simulated for the
smallest cell only (ECRL INV/BUF, three frequencies).  Every page is read
back and each figure compared with the committed Liberty file, security.csv
and cells.md it claims to be (zadiab.char.datasheet.check); the style line
names the cell's style.  Damaged copies fail the same check: one figure
doubled (each kind alone), Y's cell_rise shown for Y_N on the 2N-2N2P AND2
whose rails differ, another corner's value, a figure one step in its last
printed digit off or rounded, a missing row, a relabelled column, a figure
where the Liberty has none, the old CSSAL style line on other styles, a
wrong function table."""
import re
from decimal import Decimal

import pytest

from zadiab.char import bench, datasheet, liberty

#: one cell of each style (security.csv's style column)
STYLE_CELLS = {"cssal": "zadiab_cssal_invbuf_x1",
               "cssal_nocx": "zadiab_cssal_invbuf_nocx_x1",
               "2n2n2p": "zadiab_2n2n2p_and2_x1",
               "ecrl": "zadiab_ecrl_invbuf_x1",
               "syal": "zadiab_syal_invbuf_x1",
               "row": "zadiab_row_tie_x1"}
CELLS = list(STYLE_CELLS.values())
#: the one cell swept (the smallest), at the two frequencies security.csv
#: holds and one well above them
SWEPT = "zadiab_ecrl_invbuf_x1"
FREQS = (1e6, 10e6, 50e6)
#: rails that differ: series pull-down on Y_N, parallel on Y
AND2 = "zadiab_2n2n2p_and2_x1"
TIE = "zadiab_row_tie_x1"


@pytest.fixture(scope="module")
def pages(built, tmp_path_factory):
    """(folder, sweep results, faults per cell) of the pages written."""
    out, _ = built
    d = tmp_path_factory.mktemp("datasheets")
    swept = datasheet.sweep([SWEPT], d / "run", out, FREQS)
    faults = datasheet.write(CELLS, d, out, swept)
    return d, swept, faults


def _text(pages, cell):
    return (pages[0] / f"{cell}.html").read_text()


# -- reading and changing one figure of a page --------------------------

def _cells(line):
    return re.findall(r"<t[hd]>(.*?)</t[hd]>", line)


def _where(text, table, row, col=None):
    """(offset, line, cell index) of a table's figure (its row's line and
    first cell without a column): the writer puts each row on a line of
    its own."""
    start = text.index(f'<table id="{table}">')
    lines = text[start:text.index("</table>", start)].splitlines()
    head = _cells(lines[1])
    k = datasheet.KEY_CELLS[table]
    for i, line in enumerate(lines[2:], 2):
        c = _cells(line)
        if " ".join(c[:k]) == row:
            pos = start + sum(len(x) + 1 for x in lines[:i])
            return pos, line, head.index(col) if col else 0
    raise KeyError((table, row))


def _get(text, table, row, col):
    _, line, j = _where(text, table, row, col)
    return _cells(line)[j]


def _set(text, table, row, col, value):
    pos, line, j = _where(text, table, row, col)
    c = _cells(line)
    c[j] = value
    new = "<tr>" + "".join(f"<td>{x}</td>" for x in c) + "</tr>"
    return text[:pos] + new + text[pos + len(line):]


def _drop_row(text, table, row):
    pos, line, _ = _where(text, table, row)
    return text[:pos] + text[pos + len(line) + 1:]


def _faults_only_at(faults, table, row, col):
    where = f"{table} {row} / {col}:"
    return faults != [] and all(f.startswith(where) for f in faults)


# -- the pages as written -------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_every_figure_agrees_with_the_committed_views(pages, cell):
    d, _, faults = pages
    assert faults[cell] == []
    text = _text(pages, cell)
    assert datasheet.check(text, cell) == []
    assert (d / f"{cell}.png").stat().st_size > 0


@pytest.mark.parametrize("cell", CELLS)
def test_the_page_shows_every_corner_of_the_liberty(pages, cell):
    text = _text(pages, cell)
    page = datasheet.read(text)
    lib = {c: liberty.lib_path(c).name for c in liberty.CORNERS}
    timing = {r[0][1]: [t for _, t in r] for r in page.tables["timing"][1:]}
    assert sorted(timing) == sorted(liberty.CORNERS)
    for c, row in timing.items():
        assert row[1] == lib[c]
    head = [t for _, t in page.tables["pins"][0]]
    assert [datasheet.CAP.format(c) for c in liberty.CORNERS] == head[2:5]
    sec = {(r[0][1], r[1][1]) for r in page.tables["security"][1:]}
    assert sec == {(c, f) for c in liberty.CORNERS
                   for f in datasheet.SECURITY_FREQS}
    # the figures the check compared: every capacitance of every corner,
    # both outputs' cell_rise, the security rows, area and devices
    want = datasheet.committed(cell)
    for c in liberty.CORNERS:
        for pin in ("VPC", "DISCHG", "EVAL", "CX") + (("A", "A_N")
                                                      if cell != TIE else ()):
            assert isinstance(want[("pins", pin, f"{c} C (fF)")][0][0],
                              Decimal)
        for pin in ("Y", "Y_N"):
            assert ("timing", c, f"{pin} cell_rise (ns)") in want
    assert ("cell", "area (um2)", "value") in want
    assert ("cell", "devices", "value") in want


#: what each style's line must name (the docs' names), and must not
NAMES = {"cssal": ("CSSAL", "with the equalising transistor Cx"),
         "cssal_nocx": ("CSSAL without the equalising transistor Cx",),
         "2n2n2p": ("2N-2N2P",), "ecrl": ("ECRL",), "syal": ("SyAL",),
         "row": ("row cell", "CSSAL")}


@pytest.mark.parametrize("style", STYLE_CELLS)
def test_the_style_line_names_the_cells_style(pages, style):
    cell = STYLE_CELLS[style]
    line = " ".join(datasheet.read(_text(pages, cell)).paras["style"])
    for word in NAMES[style]:
        assert word in line, (style, line)
    if style in ("2n2n2p", "ecrl", "syal"):
        assert "CSSAL" not in line
    if style == "cssal":
        assert "without" not in line
    others = {s: n[0] for s, n in NAMES.items()
              if s not in (style, "cssal", "cssal_nocx", "row")}
    for s, word in others.items():
        assert not line.startswith(f"Style: {word}"), (style, s)


@pytest.mark.parametrize("style", ["cssal_nocx", "2n2n2p", "ecrl", "syal",
                                   "row"])
def test_the_old_cssal_style_line_fails_on_another_style(pages, style):
    cell = STYLE_CELLS[style]
    text = _text(pages, cell)
    line = re.search(r'<p id="style">.*?</p>', text, re.S).group()
    old = text.replace(line, '<p id="style">Style: CSSAL, charge-sharing '
                       'symmetric adiabatic logic, with the equalising '
                       'transistor Cx (Lavanya &amp; Karpagam, sec. '
                       '4.4).</p>')
    faults = datasheet.check(old, cell)
    assert faults and all(f.startswith("style:") for f in faults)


def test_the_sweep_reproduces_the_committed_energy(pages):
    d, swept, _ = pages
    energy, traces, fails = swept[SWEPT]
    assert fails == []
    # a one-input cell's sweep makes the characterisation's four
    # transitions on its bench: security.csv's typ mean energy, to within
    # one step of its printed digit
    rows = {r["frequency_mhz"]: r for r in
            datasheet._security_rows(datasheet.SECURITY, SWEPT)
            if r["corner"] == datasheet.SWEEP_CORNER}
    for f in (1e6, 10e6):
        committed = float(rows[f"{f / 1e6:g}"]["mean_e_fj"])
        assert abs(energy[f] * 1e15 - committed) <= 0.01, (f, energy[f])
    # the non-adiabatic loss grows with the ramp rate
    assert energy[50e6] > energy[10e6]
    # input A's four transitions; in each the cell draws from VPC and
    # gives some back in its recovery
    assert sorted(traces) == ["0->0", "0->1", "1->0", "1->1"]
    for lab, (t, i) in traces.items():
        assert max(i) > 0 > min(i), lab
    for pic in ("energy", "current"):
        assert (d / f"{SWEPT}_{pic}.png").stat().st_size > 0
    # its own session in its own folder, one ngspice thread
    assert (d / "run" / SWEPT / f"{datasheet.SWEEP_CORNER}.log").exists()
    assert bench.environment()["OMP_NUM_THREADS"] == "1"
    text = _text(pages, SWEPT)
    for pic in ("energy", "current"):
        assert f'src="{SWEPT}_{pic}.png"' in text
    assert f'src="{AND2}_energy.png"' not in _text(pages, AND2)


# -- damaged copies ---------------------------------------------------------

#: one figure of each kind on the 2N-2N2P AND2's page
FIGURES = [("pins", "A", "typ C (fF)"), ("pins", "VPC", "slow C (fF)"),
           ("timing", "fast", "Y cell_rise (ns)"),
           ("timing", "typ", "Y_N cell_rise (ns)"),
           ("security", "typ 10", "mean energy / cycle (fJ)"),
           ("security", "slow 1", "peak VPC current (uA)"),
           ("security", "fast 10", "NED"), ("security", "typ 1", "NSD"),
           ("cell", "area (um2)", "value"), ("cell", "devices", "value"),
           ("cell", "transistors drawn", "value")]


@pytest.mark.parametrize("figure", FIGURES, ids=lambda f: "-".join(f))
def test_a_figure_off_by_a_factor_of_two_fails_alone(pages, figure):
    text = _text(pages, AND2)
    v = Decimal(_get(text, *figure))
    faults = datasheet.check(_set(text, *figure, str(v * 2)), AND2)
    assert _faults_only_at(faults, *figure), faults


@pytest.mark.parametrize("corner", liberty.CORNERS)
def test_y_cell_rise_shown_for_y_n_fails(pages, corner):
    text = _text(pages, AND2)
    y = _get(text, "timing", corner, "Y cell_rise (ns)")
    assert y != _get(text, "timing", corner, "Y_N cell_rise (ns)")
    faults = datasheet.check(
        _set(text, "timing", corner, "Y_N cell_rise (ns)", y), AND2)
    assert _faults_only_at(faults, "timing", corner, "Y_N cell_rise (ns)")


@pytest.mark.parametrize("figure,other", [
    (("pins", "A", "typ C (fF)"), ("pins", "A", "slow C (fF)")),
    (("pins", "VPC", "fast C (fF)"), ("pins", "VPC", "typ C (fF)")),
    (("timing", "typ", "Y cell_rise (ns)"), ("timing", "slow",
                                             "Y cell_rise (ns)")),
    (("timing", "slow", "Y_N cell_rise (ns)"), ("timing", "fast",
                                                "Y_N cell_rise (ns)")),
    (("security", "typ 10", "NED"), ("security", "fast 10", "NED")),
    (("security", "slow 10", "mean energy / cycle (fJ)"),
     ("security", "typ 10", "mean energy / cycle (fJ)"))],
    ids=lambda f: "-".join(f))
def test_another_corners_value_fails(pages, figure, other):
    text = _text(pages, AND2)
    v = _get(text, *other)
    assert Decimal(v) != Decimal(_get(text, *figure))
    faults = datasheet.check(_set(text, *figure, v), AND2)
    assert _faults_only_at(faults, *figure), faults


@pytest.mark.parametrize("figure,value,ok", [
    (("timing", "typ", "Y cell_rise (ns)"), "1.2389", False),
    (("timing", "typ", "Y cell_rise (ns)"), "1.2387", False),
    (("timing", "typ", "Y cell_rise (ns)"), "1.239", False),
    (("timing", "typ", "Y cell_rise (ns)"), "1.23880", True),
    (("pins", "A", "typ C (fF)"), "2.03", False),
    (("pins", "A", "typ C (fF)"), "2.01", False),
    (("pins", "A", "typ C (fF)"), "2.0", False),
    (("pins", "A", "typ C (fF)"), "2.020", True),
    (("security", "typ 10", "NED"), "0.9201", False),
    (("security", "typ 10", "NED"), "0.9199", False),
    (("security", "typ 10", "NED"), "0.92000", True)],
    ids=lambda x: "-".join(x) if isinstance(x, tuple) else str(x))
def test_one_step_in_the_last_printed_digit_fails(pages, figure, value, ok):
    text = _text(pages, AND2)
    # the planted values are one step from the committed ones
    assert _get(text, *figure) in ("1.2388", "2.02", "0.9200")
    faults = datasheet.check(_set(text, *figure, value), AND2)
    assert (faults == []) if ok else _faults_only_at(faults, *figure)


def test_a_missing_corner_or_pin_fails(pages):
    text = _text(pages, AND2)
    faults = datasheet.check(_drop_row(text, "timing", "fast"), AND2)
    assert faults and all(f.startswith("timing fast /") and "missing" in f
                          for f in faults)
    faults = datasheet.check(_drop_row(text, "pins", "B_N"), AND2)
    assert faults and all(f.startswith("pins B_N /") and "missing" in f
                          for f in faults)
    faults = datasheet.check(_drop_row(text, "security", "slow 1"), AND2)
    assert len(faults) == len(datasheet.SECURITY_COLS)


def test_a_relabelled_column_fails(pages):
    # the Y cell_rise figures claimed as cell_fall: not the Liberty's
    text = _text(pages, AND2).replace("<th>Y cell_rise (ns)</th>",
                                      "<th>Y cell_fall (ns)</th>")
    faults = datasheet.check(text, AND2)
    assert sum("not a committed figure" in f for f in faults) == 3
    assert sum("missing" in f for f in faults) == 3


def test_a_figure_where_the_liberty_has_none_fails(pages):
    # the tie's Y_N never rises: no cell_rise in the Liberty
    text = _text(pages, TIE)
    where = ("timing", "typ", "Y_N cell_rise (ns)")
    assert _get(text, *where) == datasheet.ABSENT
    y = _get(text, "timing", "typ", "Y cell_rise (ns)")
    assert _faults_only_at(datasheet.check(_set(text, *where, y), TIE),
                           *where)
    # and a figure the Liberty has, left out
    where = ("timing", "typ", "Y cell_rise (ns)")
    assert _faults_only_at(
        datasheet.check(_set(text, *where, datasheet.ABSENT), TIE), *where)


def test_a_wrong_function_table_fails(pages):
    text = _text(pages, AND2)
    bad = text.replace("<tr><td>1</td><td>1</td><td>1</td><td>0</td></tr>",
                       "<tr><td>1</td><td>1</td><td>0</td><td>1</td></tr>")
    assert bad != text
    faults = datasheet.check(bad, AND2)
    assert len(faults) == 1 and faults[0].startswith("function")


def test_a_page_that_fails_is_not_written(pages, built, tmp_path,
                                          monkeypatch):
    # a writer that shows Y's cell_rise for Y_N: refused, nothing left
    out, _ = built
    real = datasheet.figures

    def wrong(name, *a, **k):
        figs = real(name, *a, **k)
        for row in figs["timing"].values():
            row["Y_N cell_rise (ns)"] = row["Y cell_rise (ns)"]
        return figs
    monkeypatch.setattr(datasheet, "figures", wrong)
    faults = datasheet.write([AND2], tmp_path, out)
    assert len(faults[AND2]) == 3
    assert list(tmp_path.iterdir()) == []
