"""The S-box test structure: PRESENT's S-box behind a key addition,
generated from its table.  The ANF reproduces the table; each style's
network gives S[p xor k] for every p and k, with only its style's gates; a
network with one gate changed fails; the applied sequence makes every
ordered pair of values once and its truth table is the table's; the
pipelined netlist of each style passes the block flow's function check in
Icarus over that sequence, and one output's rails swapped in it fails;
docs/library.md states each structure's size as the generator gives it;
the committed after-extraction report passes only when every transition
is right and the damaged bench fails."""
import copy
import re

import pytest

from zadiab import pipeline, sbox
from zadiab.block import logic, netlist, sboxsim
from zadiab.library import ROOT


def test_the_anf_gives_back_the_table():
    for b in range(sbox.BITS):
        mons = sbox.anf(sbox.PRESENT, b)
        for x in range(16):
            # a monomial is 1 where x has every one of its bits
            got = sum(1 for m in mons if x & m == m) % 2
            assert got == sbox.PRESENT[x] >> b & 1, (b, x)


@pytest.mark.parametrize("style", sbox.STYLES)
def test_the_network_gives_s_of_p_xor_k(style):
    d = sbox.design(style)
    assert sbox.check(d) == []
    # the key addition first, then only the style's gates
    assert [g.cell for g in d.gates[:4]] == ["xor2"] * 4
    assert {g.cell for g in d.gates} <= set(sbox.GATES[style])


@pytest.mark.parametrize("style", sbox.STYLES)
def test_one_gate_changed_fails_the_table(style):
    d = sbox.design(style)
    for i, g in enumerate(d.gates):
        if g.cell.startswith("and"):
            bad = copy.deepcopy(d)
            bad.gates[i].cell = "xor" + g.cell[3:]
            assert sbox.check(bad) != [], g.out
    # a complement dropped at an output
    bad = copy.deepcopy(d)
    o = next(o for o, s in bad.alias.items() if s.startswith("~"))
    bad.alias[o] = bad.alias[o][1:]
    assert sbox.check(bad) != []


def test_an_unknown_style_is_refused():
    with pytest.raises(ValueError, match="nokit"):
        sbox.design("nokit")


def test_the_sequence_makes_every_ordered_pair_once():
    seq = sbox.sequence()
    xs = [p ^ k for p, k in seq]
    pairs = list(zip(xs, xs[1:]))
    assert len(seq) == 257 and len(set(pairs)) == len(pairs) == 256
    # the keys change too
    assert len({k for _, k in seq}) == 16


@pytest.mark.parametrize("style", sbox.STYLES)
def test_the_truth_table_is_the_table(style):
    d = sbox.design(style)
    rows = [r for r in sbox.truth_table(d).splitlines()
            if not r.startswith("#")]
    head = rows[0].split(",")
    assert head == d.inputs + [f"y{b}_q" for b in range(4)]
    for (p, k), row in zip(sbox.sequence(), rows[1:]):
        v = dict(zip(head, map(int, row.split(","))))
        assert sum(v[f"p{i}"] << i for i in range(4)) == p
        assert sum(v[f"k{i}"] << i for i in range(4)) == k
        assert sum(v[f"y{i}_q"] << i for i in range(4)) == \
            sbox.PRESENT[p ^ k]


def _checked(tmp_path, name, edit=None):
    src, ref, st = pipeline.write(name, tmp_path)
    if edit:
        text = src.read_text()
        src.write_text(edit(text))
        assert src.read_text() != text
    return logic.check(netlist.read(src, name), tmp_path / "function",
                       ref), st


@pytest.mark.parametrize("style", sbox.STYLES)
def test_the_pipelined_netlist_passes_in_icarus(style, tmp_path):
    res, st = _checked(tmp_path, f"zadiab_sbox_{style}")
    assert res["verdict"] == "pass", res
    assert res["vectors"] == 257 and res["failures"] == 0
    assert set(res["latency"].values()) == {st["stages"]}


def test_one_output_rails_swapped_fails_in_icarus(tmp_path):
    # the last stage's instance that drives y2_q: its Y and Y_N exchanged
    def swap(text):
        m = re.search(r"\.Y\(y2_q(_n)?\), \.Y_N\(y2_q(_n)?\)", text)
        a, b = m.group(0).split(", ")
        return text.replace(m.group(0), f"{a.replace('.Y(', '.Y_N(')}, "
                            f"{b.replace('.Y_N(', '.Y(')}", 1)
    res, _ = _checked(tmp_path, "zadiab_sbox_cssal", swap)
    assert res["verdict"] == "FAIL" and res["failures"] > 0, res


def test_the_docs_state_each_structure_as_generated():
    text = (ROOT / "docs" / "library.md").read_text()
    for style, top in sboxsim.DESIGNS.items():
        row = next(x for x in text.splitlines() if x.startswith(f"| `{top}`"))
        cols = [c.strip() for c in row.strip("|").split("|")]
        tr = sboxsim.transistors(top)
        st = tr["stats"]
        d = sbox.design(style)
        count = {c: sum(1 for g in d.gates[4:] if g.cell == c)
                 for c in sbox.GATES[style]}
        gates = ", ".join(f"{n} {c.upper()}" for c, n in sorted(
            count.items(), key=lambda kv: (kv[0][:3], kv[0])) if n)
        assert cols[2] == gates, (cols[2], gates)
        assert cols[3:6] == [str(st["buffers"]), str(st["stages"]),
                             str(tr["ours"])]
        if tr["paper"]:
            assert cols[6] == " / ".join(str(tr["paper"][s]) for s in
                                         sboxsim.PAPER_COST)


def _row(**kw):
    r = {"style": "cssal", "design": "zadiab_sbox_cssal", "corner": "typ",
         "vectors": 256, "transitions": 256, "failures": 0,
         "damaged_failures": 12}
    r.update(kw)
    return {k: str(v) for k, v in r.items()}


@pytest.mark.parametrize("kw,ok", [
    ({}, True), ({"failures": 1}, False), ({"damaged_failures": 0}, False),
    ({"transitions": 255}, False)],
    ids=["right", "one-wrong-output", "damage-not-caught", "a-pair-short"])
def test_a_report_row_passes_only_whole(kw, ok):
    assert sboxsim.passed(_row(**kw)) is ok


def test_the_runs_make_every_pair_and_one_run_short_does_not():
    spec = sboxsim.sim.sbox_spec("cssal")
    runs = sboxsim.chunks(spec)
    assert len(runs) == sboxsim.CHUNKS
    assert [v for _, vs in runs for v in vs] == spec.vectors
    assert len(sboxsim.transitions(spec, runs)) == 256
    # a run without its warm-up (its first vector as its own) loses a pair
    cut = [(vs[0], vs[1:]) if i == 3 else (w, vs)
           for i, (w, vs) in enumerate(runs)]
    assert len(sboxsim.transitions(spec, cut)) == 255


def test_the_committed_report_is_listed_unless_whole(tmp_path):
    from zadiab import shortfalls
    rows = [_row(style=s, design=d, corner=c) for s, d in
            sboxsim.DESIGNS.items() for c in sboxsim.CORNERS]
    sboxsim.write_csv([{k: r.get(k, "0") for k in sboxsim.FIELDS}
                       for r in rows], tmp_path / "sbox.csv")
    assert shortfalls.sbox(tmp_path) == []
    # one corner of one style with one wrong output alone is listed
    rows[3]["failures"] = "1"
    sboxsim.write_csv([{k: r.get(k, "0") for k in sboxsim.FIELDS}
                       for r in rows], tmp_path / "sbox.csv")
    got = shortfalls.sbox(tmp_path)
    assert len(got) == 1 and rows[3]["design"] in got[0][0] and \
        rows[3]["corner"] in got[0][0]
    assert len(shortfalls.sbox(tmp_path / "none")) == 4


def test_the_committed_report_is_current():
    rows = sboxsim.read_csv()
    assert rows, "reports/sbox.csv missing: make sbox"
    assert all(sboxsim.passed(r) for r in rows), rows
    assert (ROOT / "reports" / "sbox.md").read_text() == \
        sboxsim.report(rows)



@pytest.mark.parametrize("style", sbox.STYLES)
def test_another_table_with_a_degree_four_term_is_built_right(style):
    # every output a function with x0 x1 x2 x3 in its ANF
    table = [(x * 7 + (x == 15) * 5 + 3) % 16 for x in range(16)]
    assert any(15 in sbox.anf(table, b) for b in range(4))
    d = sbox.design(style, table)
    assert sbox.check(d, table) == []


def test_a_table_with_a_constant_output_is_refused():
    table = [x & 7 for x in range(16)]          # bit 3 always 0
    with pytest.raises(ValueError, match="output bit 3 .* constant"):
        sbox.design("cssal", table)
