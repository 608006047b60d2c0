"""Reading a Liberty file: its groups, simple attributes and where each
value sits in the text (so a copy can be changed in place).

Only what the views use: ``name (args) { ... }`` groups, ``name : value ;``
attributes, ``name (args) ;`` complex attributes, and the
``values ("...")`` of scalar tables; comments are skipped.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    args: list
    line: int
    attrs: dict = field(default_factory=dict)   # name -> (value, start, end)
    groups: list = field(default_factory=list)

    def find(self, kind: str, arg: str = None) -> list:
        return [g for g in self.groups if g.kind == kind and
                (arg is None or (g.args and g.args[0] == arg))]

    def one(self, kind: str, arg: str = None):
        got = self.find(kind, arg)
        return got[0] if got else None

    def value(self, name: str):
        return self.attrs[name][0] if name in self.attrs else None


_TOKEN = re.compile(r"""
    (?P<comment>/\*.*?\*/|//[^\n]*)
  | (?P<string>"(?:[^"\\]|\\.)*")
  | (?P<punct>[{}();:,])
  | (?P<cont>\\\n)
  | (?P<word>[^\s{}();:,"]+)
  | (?P<space>\s+)
""", re.S | re.X)


def _tokens(text: str, path):
    pos, line = 0, 1
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m:
            raise LibertyError(f"{path}:{line}: cannot read "
                               f"{text[pos:pos + 20]!r}")
        kind = m.lastgroup
        if kind not in ("comment", "space", "cont"):
            yield kind, m.group(), m.start(), m.end(), line
        line += m.group().count("\n")
        pos = m.end()


def parse(text: str, path="<liberty>") -> Group:
    """The file's top group (``library``)."""
    toks = list(_tokens(text, path))
    i = 0

    def expect(p):
        nonlocal i
        if i >= len(toks) or toks[i][1] != p:
            at = toks[i][4] if i < len(toks) else toks[-1][4]
            got = toks[i][1] if i < len(toks) else "end of file"
            raise LibertyError(f"{path}:{at}: expected '{p}', found {got!r}")
        i += 1

    def statement(parent: Group):
        nonlocal i
        kind, name, _, _, line = toks[i]
        if kind != "word":
            raise LibertyError(f"{path}:{line}: expected a name, found "
                               f"{name!r}")
        i += 1
        if toks[i][1] == ":":
            i += 1
            parts = []
            while i < len(toks) and toks[i][1] not in (";", "}"):
                parts.append(toks[i])
                i += 1
            if not parts:
                raise LibertyError(f"{path}:{line}: {name} without a value")
            if i < len(toks) and toks[i][1] == ";":
                i += 1
            val = " ".join(p[1] for p in parts).strip('"')
            parent.attrs[name] = (val, parts[0][2], parts[-1][3])
            return
        expect("(")
        args, spans = [], []
        while toks[i][1] != ")":
            if toks[i][1] != ",":
                args.append(toks[i][1].strip('"'))
                spans.append((toks[i][2], toks[i][3]))
            i += 1
        expect(")")
        if i < len(toks) and toks[i][1] == "{":
            i += 1
            g = Group(name, args, line)
            while i < len(toks) and toks[i][1] != "}":
                statement(g)
            expect("}")
            parent.groups.append(g)
        else:
            if i < len(toks) and toks[i][1] == ";":
                i += 1
            # a complex attribute: values ("...") keeps its first string
            s, e = spans[0] if spans else (0, 0)
            parent.attrs[name] = (args[0] if args else "", s + 1, e - 1)
    top = Group("<file>", [], 0)
    while i < len(toks):
        statement(top)
    lib = top.one("library")
    if lib is None:
        raise LibertyError(f"{path}:1: no library group")
    return lib


def read(path: Path) -> tuple:
    """(library group, text) of a Liberty file."""
    text = Path(path).read_text()
    return parse(text, path), text


def scalar(group: Group, table: str):
    """(value, start, end) of a scalar table's value, or None."""
    g = group.one(table)
    if g is None or "values" not in g.attrs:
        return None
    v, s, e = g.attrs["values"]
    return float(v), s, e
