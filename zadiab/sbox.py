"""The PRESENT S-box as a pipelined dual-rail gate network, generated from
its table, behind a key addition: the DPA test structure computes
S[p xor k] from a plaintext nibble p and a key nibble k.

How the network is found (docs/library.md, "The S-box"):

1. Each output bit's algebraic normal form (ANF), by the Moebius transform
   of its column of the table: an XOR of monomials (ANDs of input bits)
   and perhaps the constant 1.
2. Every monomial of degree two or more is built once and shared by the
   outputs that use it: with AND3 where the style has it (one stage),
   else as an AND2 of the largest monomial already built and the bits it
   lacks.
3. The outputs' XORs share their common pairs greedily (the pair of terms
   that the most outputs hold, the earliest-ready pair first; Paar's
   cancellation-free heuristic), with XOR3 where the style has it and an
   output's three earliest terms are shared by no other.
4. The constant 1 costs nothing: the last XOR of that output reads the
   other rail of one input.

Complements are free in dual rail, so the network uses no inverter; the
pipeline (zadiab.pipeline) puts every gate on the stage after its latest
input and balances the paths with the style's buffers.
"""
from __future__ import annotations

import itertools
import random

from .pipeline import Design

#: PRESENT's S-box: x -> S[x], bit 0 the least significant.
PRESENT = (0xC, 0x5, 0x6, 0xB, 0x9, 0x0, 0xA, 0xD,
           0x3, 0xE, 0xF, 0x8, 0x4, 0x7, 0x1, 0x2)
BITS = 4
#: The gates each style's decomposition may use (complements are free).
GATES = {"cssal": ("and2", "and3", "xor2", "xor3"),
         "2n2n2p": ("and2", "xor2")}
STYLES = tuple(GATES)
#: The key nibbles of the applied sequence are drawn from this seed.
KEY_SEED = 2026


def anf(table=PRESENT, bit: int = 0) -> list:
    """Output ``bit``'s ANF: the monomials (bit masks of inputs; 0 is the
    constant 1) whose XOR it is, in increasing order."""
    a = [(table[x] >> bit) & 1 for x in range(len(table))]
    n = len(table).bit_length() - 1
    for i in range(n):
        for x in range(len(a)):
            if x >> i & 1:
                a[x] ^= a[x ^ (1 << i)]
    return [m for m in range(len(a)) if a[m]]


def evaluate(d: Design, values: dict) -> dict:
    """The network's true rails for input ``values`` (name -> bit): every
    gate evaluated in order (a check of the decomposition independent of
    the pipeline and the cells)."""
    fns = {"and2": lambda a, b: a & b, "and3": lambda a, b, c: a & b & c,
           "xor2": lambda a, b: a ^ b, "xor3": lambda a, b, c: a ^ b ^ c,
           "invbuf": lambda a: a}
    v = dict(values)
    for g in d.gates:
        ins = [1 - v[s[1:]] if s.startswith("~") else v[s] for s in g.ins]
        v[g.out] = fns[g.cell](*ins)
    for o in d.outputs:
        s = d.signal(o)
        v[o] = 1 - v[s[1:]] if s.startswith("~") else v[s]
    return v


def design(style: str = "cssal", table=PRESENT) -> Design:
    """The key addition and the S-box in ``style``'s gates: inputs p0..p3,
    k0..k3, outputs y0..y3 (y = S[p xor k], bit 0 the least
    significant)."""
    if style not in GATES:
        raise ValueError(f"no S-box decomposition for style {style!r} "
                         f"(styles: {', '.join(STYLES)})")
    gates = GATES[style]
    n = len(table).bit_length() - 1
    d = Design(f"zadiab_sbox_{style}", [f"p{i}" for i in range(n)] +
               [f"k{i}" for i in range(n)], [f"y{b}" for b in range(n)],
               style=style)
    level = {}

    def add(cell, out, *ins):
        d.add(cell, out, *ins)
        level[out] = 1 + max(level[s.lstrip("~")] for s in ins)
        return out
    for s in d.inputs:
        level[s] = 0
    # the key addition
    var = {1 << i: add("xor2", f"x{i}", f"p{i}", f"k{i}") for i in range(n)}
    forms = {b: anf(table, b) for b in range(n)}
    # the monomials, smallest first, each built once

    def name(m):
        return "m" + "".join(str(i) for i in range(n) if m >> i & 1)
    prod = dict(var)
    for m in sorted({m for f in forms.values() for m in f if m},
                    key=lambda m: (bin(m).count("1"), m)):
        if m in prod:
            continue
        bits = [1 << i for i in range(n) if m >> i & 1]
        if len(bits) == 3 and "and3" in gates:
            prod[m] = add("and3", name(m), *(var[b] for b in bits))
            continue
        # the largest monomial already built inside m, then one bit at a
        # time (each step a monomial of its own, built once)
        sub = max((s for s in prod if s & m == s and s != m),
                  key=lambda s: (bin(s).count("1"), -level[prod[s]], -s))
        for b in bits:
            if not sub & b:
                if sub | b not in prod:
                    prod[sub | b] = add("and2", name(sub | b), prod[sub],
                                        var[b])
                sub |= b
    terms = {b: [prod[m] for m in f if m] for b, f in forms.items()}
    k = itertools.count()
    while any(len(t) > 1 for t in terms.values()):
        pairs = {}
        for b, t in terms.items():
            for pair in itertools.combinations(sorted(t), 2):
                pairs.setdefault(pair, []).append(b)
        # the most shared pair, then the earliest ready, then by name
        pair, outs = min(pairs.items(), key=lambda kv: (
            -len(kv[1]), max(level[s] for s in kv[0]), kv[0]))
        ins = list(pair)
        if len(outs) == 1 and "xor3" in gates:
            t = sorted(terms[outs[0]], key=lambda s: (level[s], s))
            if len(t) >= 3:
                ins = t[:3]
        name = add(f"xor{len(ins)}", f"t{next(k)}", *ins)
        for b in outs:
            terms[b] = [s for s in terms[b] if s not in ins] + [name]
    # each output is its last term's pair of rails, the constant 1 read
    # as the other rail
    for b, f in forms.items():
        if not terms[b]:
            raise ValueError(f"output bit {b} of the table is constant: "
                             "no gate computes it")
        (last,) = terms[b]
        d.alias[f"y{b}"] = ("~" if 0 in f else "") + last
    return d


def check(d: Design, table=PRESENT) -> list:
    """Inputs (p, k) for which the network does not give S[p xor k]:
    every p and k."""
    n = len(table).bit_length() - 1
    bad = []
    for p, key in itertools.product(range(len(table)), repeat=2):
        vals = {f"p{i}": p >> i & 1 for i in range(n)}
        vals.update({f"k{i}": key >> i & 1 for i in range(n)})
        v = evaluate(d, vals)
        y = sum(v[f"y{b}"] << b for b in range(n))
        if y != table[p ^ key]:
            bad.append((p, key, y, table[p ^ key]))
    return bad


def sequence(table=PRESENT) -> list:
    """The (p, k) applied to the S-box, one a cycle: p xor k runs through
    every ordered pair of its values once (a de Bruijn sequence of order
    2, read from its last value: 1 + 16 x 16 vectors), each with a key of
    its own (KEY_SEED), so that the key addition switches too."""
    from .char.bench import de_bruijn_pairs
    n = len(table).bit_length() - 1
    xs = [sum(b << (n - 1 - i) for i, b in enumerate(v))
          for v in de_bruijn_pairs(n)]
    xs = xs[-1:] + xs
    rnd = random.Random(KEY_SEED)
    keys = [rnd.randrange(len(table)) for _ in xs]
    return [(x ^ key, key) for x, key in zip(xs, keys)]


def truth_table(d: Design, table=PRESENT) -> str:
    """The block flow's reference (a CSV truth table, rows applied in
    order): the true rails p0..p3, k0..k3 and y0_q..y3_q of
    sequence(), y = S[p xor k] from the table, not from the gates."""
    n = len(table).bit_length() - 1
    head = d.inputs + [f"{o}_q" for o in d.outputs]
    rows = [",".join(head)]
    for p, key in sequence(table):
        y = table[p ^ key]
        rows.append(",".join(str(b) for b in
                             [p >> i & 1 for i in range(n)] +
                             [key >> i & 1 for i in range(n)] +
                             [y >> i & 1 for i in range(n)]))
    return (f"# {d.name}: y = S[p xor k], PRESENT's S-box; every ordered "
            "pair of the values of p xor k once\n" + "\n".join(rows) + "\n")
