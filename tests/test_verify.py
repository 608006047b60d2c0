"""The independent verification bench (zadiab/verify/): every cell with
logic simulated once per corner (typ and slow; three cells at fast) on
the extracted netlists, every Liberty entry and security figure compared
with the committed files.  A comparison the committed files fail is listed
in reports/shortfalls.md; damaged copies of the committed files (values
just past each tolerance, exchanged functions, edges, senses and energy
extremes, one corner of one cell off) fail, each against the same bench
results."""
import csv
import itertools
import shutil

import pytest

from zadiab import shortfalls
from zadiab.char import bench as char_bench
from zadiab.char import pex
from zadiab.library import LIB_TOP
from zadiab.verify import compare, liberty, report, run
from zadiab.verify import stimulus as st

AND2 = "zadiab_2n2n2p_and2_x1"
INV = "zadiab_cssal_invbuf_x1"


@pytest.fixture(scope="module")
def results(built, tmp_path_factory):
    """corner -> cell -> the bench's figures (one session per corner)."""
    out, _ = built
    d = tmp_path_factory.mktemp("verify")
    plan = run.plan()
    cells = sorted({c for cs in plan.values() for c in cs} | {st.DRIVER})
    pex.extract(out / "gds" / f"{LIB_TOP}.gds", cells, d / "pex")
    return run.simulate(plan, pex_dir=d / "pex", out=d / "run")


@pytest.fixture(scope="module")
def rows(results):
    return report.rows_for(results)


def test_every_cell_and_corner_is_simulated(results):
    logic = run.logic_cells()
    assert sorted(results["typ"]) == sorted(logic)
    assert sorted(results["slow"]) == sorted(logic)
    assert sorted(results["fast"]) == sorted(run.FAST_CELLS)


def test_every_cycle_has_a_dual_rail_value(results):
    bad = [(k, c) for k, res in results.items() for c, r in res.items()
           if None in r["values"]]
    assert bad == []


def test_every_entry_type_is_compared(rows):
    kinds = {report.entry_kind(r.entry) for r in rows}
    for want in ("function", "Y cell_rise", "Y cell_fall", "Y_N cell_rise",
                 "Y_N cell_fall", "Y rise_transition", "Y fall_transition",
                 "Y_N rise_transition", "Y_N fall_transition",
                 "Y rise_power", "Y fall_power", "Y_N rise_power",
                 "Y_N fall_power", "input pin capacitance",
                 "clock pin capacitance", "mean_e_fj", "min_e_fj",
                 "max_e_fj", "ned", "nsd", "peak_vpc_ua", "energy_order",
                 "per-transition mean_e_fj", "per-transition peak_vpc_ua"):
        assert want in kinds, want
    fast = {r.cell for r in rows if r.corner == "fast"}
    assert fast == set(run.FAST_CELLS)


def test_functions_of_the_committed_views_hold(rows):
    assert [r for r in rows if r.entry == "function" and
            r.verdict != compare.PASS] == []


def test_every_failing_comparison_is_a_listed_shortfall(rows):
    text = shortfalls.OUT.read_text()
    lines = {}
    for line in text.splitlines():
        if line.startswith("| Independent check of "):
            lines[line.split(" | ")[0][2:]] = line
    missing = []
    for r in compare.failures(rows):
        head = f"Independent check of {report.entry_kind(r.entry)} " \
               f"({r.corner})"
        if f"`{r.cell}` {r.entry} " not in lines.get(head, ""):
            missing.append((r.cell, r.corner, r.entry, r.committed,
                            r.independent))
    assert missing == []


# ---- damaged copies of the committed files -------------------------------

def _copies(tmp_path):
    """Copies of the views, security.csv and transitions.csv (beside it,
    where the comparison reads it)."""
    views = tmp_path / "views"
    views.mkdir()
    for name in report.LIBS.values():
        shutil.copy(report.VIEWS / name, views / name)
    sec = tmp_path / "security.csv"
    shutil.copy(report.REPORTS / "security.csv", sec)
    shutil.copy(report.REPORTS / "transitions.csv",
                tmp_path / "transitions.csv")
    return views, sec


def _rows(results, views, sec):
    return report.rows_for(results, views, sec)


def _verdict(rows, cell, corner, entry):
    got = [r for r in rows if (r.cell, r.corner, r.entry) ==
           (cell, corner, entry)]
    assert len(got) == 1, (cell, corner, entry)
    return got[0]


def _set_lib(path, cell, pin, attr, value):
    """A Liberty copy with one value of a cell's pin replaced."""
    _set_many(path, cell, {(pin, attr): value})


def _set_many(path, cell, values):
    """A Liberty copy with values {(pin, attr): value} of a cell replaced
    (one reading of the file)."""
    lib, text = liberty.read(path)
    g = lib.one("cell", cell)
    spans = []
    for (pin, attr), value in values.items():
        p = g.one("pin", pin)
        if attr in compare.TIMING:
            t = next(t for t in p.find("timing")
                     if t.value("timing_type") == "rising_edge")
            _, s, e = liberty.scalar(t, attr)
        elif attr in compare.POWER:
            _, s, e = liberty.scalar(compare._power(g, pin), attr)
        else:
            _, s, e = p.attrs[attr]
        spans.append((s, e, f"{value:.7f}"))
    for s, e, v in sorted(spans, reverse=True):
        text = text[:s] + v + text[e:]
    path.write_text(text)


def _set_csv(path, cell, corner, column, value):
    with open(path, newline="") as f:
        table = list(csv.DictReader(f))
    for r in table:
        if (r["cell"], r["corner"], r["frequency_mhz"]) == (cell, corner,
                                                            "10"):
            r[column] = f"{value:.9g}"
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=list(table[0]))
        w.writeheader()
        w.writerows(table)


#: (pin, entry, kind of tolerance): every entry type of the Liberty
LIB_ENTRIES = [(pin, attr, kind) for pin in ("Y", "Y_N") for attr, kind in
               list(compare.TIMING.items()) +
               [(p, "internal_power") for p in compare.POWER]] + \
    [(pin, "capacitance", "capacitance") for pin in
     ("A", "A_N") + compare.CLOCKS]
CSV_ENTRIES = [("mean_e_fj", "energy"), ("min_e_fj", "energy"),
               ("max_e_fj", "energy"), ("ned", "ned"), ("nsd", "nsd"),
               ("peak_vpc_ua", "peak")]


def _past(kind, x, sign, factor):
    """A value ``factor`` times the tolerance away from x (1.1: just past,
    0.9: just inside)."""
    rel, ab = compare.TOLERANCES[kind]
    return x + sign * factor * max(rel * abs(x), ab)


@pytest.mark.parametrize("sign", [1, -1], ids=["up", "down"])
@pytest.mark.parametrize("pin,attr,kind", LIB_ENTRIES,
                         ids=[f"{p}.{a}" for p, a, _ in LIB_ENTRIES])
def test_a_liberty_value_just_past_its_tolerance_fails(
        results, tmp_path, pin, attr, kind, sign):
    # on a copy whose INV holds the bench's own per-pin figures (today's
    # views share one arc and one internal power between Y and Y_N)
    views, sec = _copies(tmp_path)
    lib = views / report.LIBS["typ"]
    typ = {"typ": results["typ"]}
    _true_copy(lib, INV, results["typ"][INV])
    entry = f"{pin}.{attr}"
    base = _verdict(_rows(typ, views, sec), INV, "typ", entry)
    assert base.verdict == compare.PASS
    x = base.independent
    _set_lib(lib, INV, pin, attr, _past(kind, x, sign, 0.9))
    assert _verdict(_rows(typ, views, sec), INV, "typ",
                    entry).verdict == compare.PASS
    _set_lib(lib, INV, pin, attr, _past(kind, x, sign, 1.1))
    assert _verdict(_rows(typ, views, sec), INV, "typ",
                    entry).verdict == compare.FAIL


@pytest.mark.parametrize("sign", [1, -1], ids=["up", "down"])
@pytest.mark.parametrize("column,kind", CSV_ENTRIES,
                         ids=[c for c, _ in CSV_ENTRIES])
def test_a_security_figure_just_past_its_tolerance_fails(
        results, tmp_path, column, kind, sign):
    views, sec = _copies(tmp_path)
    base = _verdict(_rows(results, views, sec), INV, "typ", column)
    assert base.verdict == compare.PASS
    x = base.independent
    _set_csv(sec, INV, "typ", column, _past(kind, x, sign, 0.9))
    assert _verdict(_rows(results, views, sec), INV, "typ",
                    column).verdict == compare.PASS
    _set_csv(sec, INV, "typ", column, _past(kind, x, sign, 1.1))
    assert _verdict(_rows(results, views, sec), INV, "typ",
                    column).verdict == compare.FAIL


def test_ned_within_its_absolute_tolerance_passes():
    # 0.004 against 0.006 is not a 50 % error
    assert compare.within("ned", 0.004, 0.006)
    assert compare.within("nsd", 0.0015, 0.0025)
    assert not compare.within("ned", 0.02, 0.006)


def test_y_and_y_n_functions_exchanged_fail(results, tmp_path):
    views, sec = _copies(tmp_path)
    lib = views / report.LIBS["typ"]
    cell = "zadiab_cssal_and2_x1"
    parsed, text = liberty.read(lib)
    g = parsed.one("cell", cell)
    (_, s1, e1), (_, s2, e2) = (g.one("pin", p).attrs["function"]
                                for p in ("Y", "Y_N"))
    assert s1 < s2
    lib.write_text(text[:s1] + '"IQN"' + text[e1:s2] + '"IQ"' + text[e2:])
    assert _verdict(_rows(results, views, sec), cell, "typ",
                    "function").verdict == compare.FAIL


def _true_copy(path, cell, rec):
    """A Liberty copy whose cell holds the bench's own values: every
    output pin its timing and its own internal_power group."""
    lib, text = liberty.read(path)
    g = lib.one("cell", cell)
    for pin in reversed(compare.OUTPUTS):
        p = g.one("pin", pin)
        if p.one("internal_power") is None:
            t = next(t for t in p.find("timing")
                     if t.value("timing_type") == "rising_edge")
            _, s, _ = liberty.scalar(t, "cell_rise")
            at = text.index("}\n", text.index("fall_transition", s)) + 2
            at = text.index("}\n", at) + 2      # the timing group's end
            text = (text[:at] + '      internal_power () {\n'
                    '        related_pin : "VPC";\n'
                    '        rise_power (scalar) { values ("0"); }\n'
                    '        fall_power (scalar) { values ("0"); }\n'
                    '      }\n' + text[at:])
    path.write_text(text)
    _set_many(path, cell, {(pin, attr): rec["pins"][pin][attr]
                           for pin in compare.OUTPUTS
                           for attr in list(compare.TIMING) +
                           list(compare.POWER)})


def test_the_bench_values_written_into_a_copy_pass(results, tmp_path):
    views, sec = _copies(tmp_path)
    lib = views / report.LIBS["typ"]
    _true_copy(lib, AND2, results["typ"][AND2])
    rs = [r for r in _rows(results, views, sec) if r.cell == AND2 and
          r.corner == "typ" and r.entry.split(".")[0] in compare.OUTPUTS]
    assert len(rs) == 12 and all(r.verdict == compare.PASS for r in rs)


def test_cell_rise_and_cell_fall_exchanged_fail(results, tmp_path):
    views, sec = _copies(tmp_path)
    lib = views / report.LIBS["typ"]
    rec = results["typ"][AND2]
    _true_copy(lib, AND2, rec)
    y = rec["pins"]["Y"]
    _set_lib(lib, AND2, "Y", "cell_rise", y["cell_fall"])
    _set_lib(lib, AND2, "Y", "cell_fall", y["cell_rise"])
    rs = _rows(results, views, sec)
    assert _verdict(rs, AND2, "typ", "Y.cell_rise").verdict == compare.FAIL
    assert _verdict(rs, AND2, "typ", "Y.cell_fall").verdict == compare.FAIL


def test_y_and_y_n_senses_exchanged_fail(results, tmp_path):
    # the 2N-2N2P AND2's rails differ: Y's figures are not Y_N's
    views, sec = _copies(tmp_path)
    lib = views / report.LIBS["typ"]
    rec = results["typ"][AND2]
    _true_copy(lib, AND2, rec)
    _set_many(lib, AND2, {(pin, attr): rec["pins"][other][attr]
                          for pin, other in (("Y", "Y_N"), ("Y_N", "Y"))
                          for attr in list(compare.TIMING) +
                          list(compare.POWER)})
    rs = [r for r in _rows(results, views, sec) if r.cell == AND2 and
          r.corner == "typ" and r.verdict == compare.FAIL]
    assert {"Y.rise_power", "Y_N.rise_power", "Y.cell_rise",
            "Y_N.cell_rise"} <= {r.entry for r in rs}


def test_min_and_max_energy_exchanged_fail(results, tmp_path):
    # the CSSAL AND2's NED is a few %: its min and max are each within
    # the energy tolerance of the other, the order is not
    views, sec = _copies(tmp_path)
    cell = "zadiab_cssal_and2_x1"
    table = {(r["cell"], r["corner"], r["frequency_mhz"]): r
             for r in compare.read_security(sec)}
    r = table[(cell, "typ", "10")]
    assert _verdict(_rows(results, views, sec), cell, "typ",
                    "energy_order").verdict == compare.PASS
    _set_csv(sec, cell, "typ", "min_e_fj", float(r["max_e_fj"]))
    _set_csv(sec, cell, "typ", "max_e_fj", float(r["min_e_fj"]))
    assert _verdict(_rows(results, views, sec), cell, "typ",
                    "energy_order").verdict == compare.FAIL


def test_only_the_slow_corner_of_one_cell_off_fails_there_alone(
        results, tmp_path):
    views, sec = _copies(tmp_path)
    before = {(r.cell, r.corner, r.entry): r.verdict
              for r in _rows(results, views, sec)}
    lib = views / report.LIBS["slow"]
    x = _verdict(_rows(results, views, sec), INV, "slow",
                 "VPC.capacitance").independent
    _set_lib(lib, INV, "VPC", "capacitance", 2 * x)
    after = {(r.cell, r.corner, r.entry): r.verdict
             for r in _rows(results, views, sec)}
    changed = {k for k in before if before[k] != after[k]}
    assert changed == {(INV, "slow", "VPC.capacitance")}
    assert after[(INV, "slow", "VPC.capacitance")] == compare.FAIL
    assert after[(INV, "typ", "VPC.capacitance")] == compare.PASS


# ---- per input and transition (reports/transitions.csv) ------------------

TRANS = compare.TRANSITION_NAMES


def _set_trans(path, cell, values):
    """A transitions.csv copy with values {(input, transition, column):
    value} of a cell (typ, 10 MHz) replaced."""
    with open(path, newline="") as f:
        table = list(csv.DictReader(f))
    hit = set()
    for r in table:
        key = (r["input"], r["transition"])
        if (r["cell"], r["corner"], r["frequency_mhz"]) != (cell, "typ",
                                                            "10"):
            continue
        for (a, tr, column), value in values.items():
            if key == (a, tr):
                r[column] = f"{value:.9g}"
                hit.add((a, tr, column))
    assert hit == set(values)
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=list(table[0]))
        w.writeheader()
        w.writerows(table)


def _committed(path, cell):
    """(input, transition, column) -> the copy's figure of a cell (typ)."""
    return {(r["input"], r["transition"], c): float(r[c])
            for r in compare.read_security(path)
            if (r["cell"], r["corner"]) == (cell, "typ")
            for c in compare.TRANSITION_FIGURES}


def _verdicts(rows):
    return {(r.cell, r.corner, r.entry): r.verdict for r in rows}


def test_every_input_and_transition_is_compared(results, rows):
    got = {(r.cell, r.entry) for r in rows if r.corner == "typ" and
           report.entry_kind(r.entry).startswith("per-transition")}
    want = {(cell, f"{a}.{tr}.{col}")
            for cell, rec in results["typ"].items() for a in rec["inputs"]
            for tr in TRANS for col in compare.TRANSITION_FIGURES}
    committed = compare.read_security(report.REPORTS / "transitions.csv")
    assert got == want and len(want) == 2 * len(committed)
    # only the corner the report holds
    assert not [r for r in rows if r.corner != "typ" and
                report.entry_kind(r.entry).startswith("per-transition")]


def test_the_committed_transitions_have_no_failure(rows):
    per = [r for r in rows
           if report.entry_kind(r.entry).startswith("per-transition")]
    assert per and [r for r in per if r.verdict != compare.PASS] == []


def test_the_bench_counts_each_transitions_cycles(results):
    # 4**(n-1) cycles per input and transition, every ordered pair once
    for cell, rec in results["typ"].items():
        n = len(rec["inputs"])
        assert {v["cycles"] for v in rec["transitions"].values()} <= \
            {4 ** (n - 1)}, cell


TRANS_ENTRIES = [(a, tr, col, kind) for a, tr in (("A", "0->1"),
                                                  ("B", "1->1"))
                 for col, kind in compare.TRANSITION_FIGURES.items()]


@pytest.mark.parametrize("sign", [1, -1], ids=["up", "down"])
@pytest.mark.parametrize("a,tr,column,kind", TRANS_ENTRIES,
                         ids=[f"{a}.{t}.{c}" for a, t, c, _ in TRANS_ENTRIES])
def test_a_per_transition_figure_just_past_its_tolerance_fails_alone(
        results, tmp_path, a, tr, column, kind, sign):
    # 1.09 x / 0.91 x the bench's figure passes, 1.11 x / 0.89 x fails,
    # and nothing else changes
    views, sec = _copies(tmp_path)
    trans = tmp_path / "transitions.csv"
    typ = {"typ": results["typ"]}
    before = _verdicts(_rows(typ, views, sec))
    key = (AND2, "typ", f"{a}.{tr}.{column}")
    assert before[key] == compare.PASS
    x = results["typ"][AND2]["transitions"][f"{a} {tr}"][column]
    _set_trans(trans, AND2, {(a, tr, column): _past(kind, x, sign, 0.9)})
    assert _verdicts(_rows(typ, views, sec)) == before
    _set_trans(trans, AND2, {(a, tr, column): _past(kind, x, sign, 1.1)})
    after = _verdicts(_rows(typ, views, sec))
    assert {k for k in before if before[k] != after[k]} == {key}
    assert after[key] == compare.FAIL


@pytest.mark.parametrize("column", list(compare.TRANSITION_FIGURES))
def test_a_per_transition_figure_doubled_fails_alone(results, tmp_path,
                                                     column):
    views, sec = _copies(tmp_path)
    trans = tmp_path / "transitions.csv"
    before = _verdicts(_rows(results, views, sec))
    c = _committed(trans, INV)[("A", "1->0", column)]
    _set_trans(trans, INV, {("A", "1->0", column): 2 * c})
    after = _verdicts(_rows(results, views, sec))
    key = (INV, "typ", f"A.1->0.{column}")
    assert {k for k in before if before[k] != after[k]} == {key}
    assert after[key] == compare.FAIL


def _exchanged(results, tmp_path, swap):
    """The AND2's per-transition rows exchanged in a copy as swap maps
    (input, transition) to (input, transition); returns the entries that
    fail and those the bench itself tells apart (its two figures further
    apart than the tolerance)."""
    views, sec = _copies(tmp_path)
    trans = tmp_path / "transitions.csv"
    c = _committed(trans, AND2)
    bench = results["typ"][AND2]["transitions"]
    _set_trans(trans, AND2, {(a, tr, col): c[(*swap[(a, tr)], col)]
                             for (a, tr) in swap
                             for col in compare.TRANSITION_FIGURES})
    failing = {r.entry for r in _rows(results, views, sec)
               if r.cell == AND2 and r.verdict == compare.FAIL}
    apart = {f"{a}.{tr}.{col}" for (a, tr), (b, ts) in swap.items()
             for col, kind in compare.TRANSITION_FIGURES.items()
             if not compare.within(kind, bench[f"{b} {ts}"][col],
                                   bench[f"{a} {tr}"][col])}
    return failing, apart


def test_an_inputs_0_to_1_and_1_to_0_exchanged_fail(results, tmp_path):
    # the 2N-2N2P AND2's A: rising costs more than falling
    failing, apart = _exchanged(results, tmp_path, {
        ("A", "0->1"): ("A", "1->0"), ("A", "1->0"): ("A", "0->1")})
    named = {"A.0->1.mean_e_fj", "A.1->0.mean_e_fj"}
    assert named <= apart and named <= failing
    # nothing but the exchanged rows
    assert failing <= {f"A.{tr}.{col}" for tr in ("0->1", "1->0")
                       for col in compare.TRANSITION_FIGURES}


def test_one_inputs_figures_given_for_anothers_fail(results, tmp_path):
    failing, apart = _exchanged(results, tmp_path, {
        (a, tr): (b, tr) for a, b in (("A", "B"), ("B", "A"))
        for tr in TRANS})
    named = {"A.0->0.mean_e_fj", "B.0->0.mean_e_fj"}
    assert named <= apart and named <= failing
    assert all(e.split(".")[0] in ("A", "B") for e in failing)


def md_mismatches(md_text: str, table: list) -> list:
    """reports/security.md's per-input, per-transition tables against
    transitions.csv rows: [(cell, input, transition, markdown, csv)] where
    a figure differs by more than the two roundings (the markdown's one
    decimal, the CSV's two) allow, or one of the two has no row."""
    import re
    md, cell = {}, None
    part = md_text.split("## Per input and transition", 1)[1]
    for line in part.splitlines():
        m = re.match(r"^### `([^`]+)`", line)
        if m:
            cell = m.group(1)
            continue
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if cell and line.startswith("|") and len(cols) == 5 and \
                cols[0] not in ("input", "---"):
            for tr, c in zip(TRANS, cols[1:]):
                m = re.match(r"^([-\d.]+) fJ / ([-\d.]+) uA$", c)
                if m:
                    md[(cell, cols[0], tr)] = (float(m.group(1)),
                                               float(m.group(2)))
    csvd = {(r["cell"], r["input"], r["transition"]):
            (float(r["mean_e_fj"]), float(r["peak_vpc_ua"]))
            for r in table if (r["corner"], r["frequency_mhz"]) ==
            ("typ", "10")}

    def same(a, b):
        return a is not None and b is not None and all(
            abs(x - y) <= 0.05 + 0.005 + 1e-9 for x, y in zip(a, b))
    return [(k[0], k[1], k[2], md.get(k), csvd.get(k))
            for k in sorted(set(md) | set(csvd))
            if not same(md.get(k), csvd.get(k))]


def test_transitions_csv_is_security_mds_tables():
    table = compare.read_security(report.REPORTS / "transitions.csv")
    md = (report.REPORTS / "security.md").read_text()
    assert len(table) > 100
    assert md_mismatches(md, table) == []


def test_a_transitions_csv_off_the_markdown_is_found():
    table = compare.read_security(report.REPORTS / "transitions.csv")
    md = (report.REPORTS / "security.md").read_text()
    r = next(r for r in table if (r["cell"], r["input"], r["transition"])
             == (AND2, "B", "0->0"))
    r["mean_e_fj"] = f"{float(r['mean_e_fj']) + 0.1:.2f}"
    assert [m[:3] for m in md_mismatches(md, table)] == [(AND2, "B", "0->0")]
    # a cell's rows missing
    short = [r for r in table if r["cell"] != INV]
    assert {m[0] for m in md_mismatches(md, short)} == {AND2, INV}


def test_the_security_report_writes_each_inputs_transitions(tmp_path):
    from zadiab.char import security
    rec = {"inputs": ["A"], "by_transition": {
        "A 0->0": [1e-14, 2e-5, 1], "A 0->1": [2e-14, 3e-5, 1],
        "A 1->0": [3e-14, 4e-5, 1], "A 1->1": [4e-14, 5e-5, 1]}}
    (tmp_path / "typ_10MHz.json").write_text(
        __import__("json").dumps({"zadiab_x_inv_x1": rec}))
    rows = security.transitions_table(tmp_path)
    assert [(r["input"], r["transition"], r["mean_e_fj"], r["peak_vpc_ua"])
            for r in rows] == [("A", "0->0", "10.00", "20.00"),
                               ("A", "0->1", "20.00", "30.00"),
                               ("A", "1->0", "30.00", "40.00"),
                               ("A", "1->1", "40.00", "50.00")]


# ---- the bench's own order and the comparison's parts --------------------

@pytest.mark.parametrize("n", [1, 2, 3])
def test_the_vectors_make_every_ordered_pair_in_another_order(n):
    vecs = st.vectors(n)
    assert len(vecs) == 4 ** n + 1 and vecs[0] == vecs[-1]
    every = {(a, b) for a in itertools.product((0, 1), repeat=n)
             for b in itertools.product((0, 1), repeat=n)}
    assert st.pairs(vecs) == every
    assert vecs != char_bench.vectors_for(n, 4 ** n + 1)


def test_a_walk_that_misses_a_pair_is_seen():
    vecs = st.vectors(2)
    assert len(st.pairs(vecs[:-1])) == 15


def test_a_liberty_copy_with_a_broken_group_names_its_line(tmp_path):
    bad = tmp_path / "bad.lib"
    bad.write_text("library (x) {\n  cell (y) {\n    area : 1;\n  \n")
    with pytest.raises(liberty.LibertyError, match=r"bad.lib:\d+"):
        liberty.read(bad)


def test_next_state_reads_liberty_functions():
    assert compare.next_state("(A&B)", ("A", "B"), (1, 1)) == 1
    assert compare.next_state("(!A&B)|(A&!B)", ("A", "B"), (1, 1)) == 0
    assert compare.next_state("A'", ("A",), (0,)) == 1
    assert compare.next_state("1", (), ()) == 1


def test_the_committed_report_is_the_benchs(rows):
    # reports/verification.csv (make verification) holds today's verdicts
    got = {(r.cell, r.corner, r.entry): r.verdict for r in rows}
    committed = {(r["cell"], r["corner"], r["entry"]): r["verdict"]
                 for r in report.read_csv()}
    assert committed == got


def _term_cases():
    """(kind, term, bench figure): for each tolerance and each of its
    terms, a figure where that term is the larger one."""
    out = []
    for kind, (rel, ab) in compare.TOLERANCES.items():
        if ab:
            out.append((kind, "absolute", 0.5 * ab / rel))  # rel x < ab
            out.append((kind, "relative", 2.0 * ab / rel))  # rel x > ab
        else:
            out.append((kind, "relative", 3.7))
    return out


@pytest.mark.parametrize("sign", [1, -1], ids=["up", "down"])
@pytest.mark.parametrize("kind,term,x", _term_cases(),
                         ids=[f"{k}-{t}" for k, t, _ in _term_cases()])
def test_each_tolerance_term_just_past_fails(kind, term, x, sign):
    rel, ab = compare.TOLERANCES[kind]
    # the term the case is about is the one that sets the tolerance
    assert (rel * x > ab) == (term == "relative")
    assert compare.within(kind, _past(kind, x, sign, 0.99), x)
    assert not compare.within(kind, _past(kind, x, sign, 1.01), x)
