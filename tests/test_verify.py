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
                 "max_e_fj", "ned", "nsd", "peak_vpc_ua", "energy_order"):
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
    views = tmp_path / "views"
    views.mkdir()
    for name in report.LIBS.values():
        shutil.copy(report.VIEWS / name, views / name)
    sec = tmp_path / "security.csv"
    shutil.copy(report.REPORTS / "security.csv", sec)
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
