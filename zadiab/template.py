"""The device template (templates/devices.toml): W, L and fingers per role."""
from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .arch import WN_MAX, WP_MAX
from .rules import rules

DEFAULT = Path(__file__).resolve().parent.parent / "templates" / "devices.toml"
MODELS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}


class TemplateError(ValueError):
    pass


@dataclass(frozen=True)
class Size:
    model: str
    w: float        # total width, um
    l: float        # um
    fingers: int

    @property
    def wf(self) -> float:
        """Width of one finger."""
        return round(self.w / self.fingers, 6)


@dataclass(frozen=True)
class Template:
    path: Path
    sizes: dict  # (kind 'n'/'p', role) -> Size
    drive_roles: frozenset  # roles whose W and fingers scale with drive

    def size(self, model: str, role: str, drive: int = 1,
             where: str = "") -> Size:
        kind = MODELS.get(model)
        if kind is None:
            raise TemplateError(f"{where}unknown device model '{model}' "
                                f"(zadiab draws {', '.join(MODELS)})")
        s = self.sizes.get((kind, role))
        if s is None:
            known = sorted(r for k, r in self.sizes if k == kind)
            raise TemplateError(
                f"{where}role '{role}' is not in {self.path} for {model} "
                f"(known: {', '.join(known)})")
        if drive != 1 and role in self.drive_roles:
            s = Size(s.model, round(s.w * drive, 6), s.l, s.fingers * drive)
        return s


def key_lines(text: str) -> dict:
    """(table, key) -> line number of ``key = ...`` in the TOML text, and
    (table, None) -> line of the ``[table]`` header (tomllib keeps no line
    numbers; the template is flat enough to find them by reading)."""
    out, table = {}, ""
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        m = re.fullmatch(r"\[\s*([A-Za-z0-9_.\s]+?)\s*\]", line)
        if m:
            table = re.sub(r"\s+", "", m.group(1))
            out.setdefault((table, None), n)
            continue
        m = re.match(r"([A-Za-z0-9_]+)\s*=", line)
        if m:
            out.setdefault((table, m.group(1)), n)
    return out


def load(path: Path | str = DEFAULT) -> Template:
    path = Path(path)
    text = path.read_text()
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as e:
        m = re.search(r"at line (\d+)", str(e))
        raise TemplateError(f"{path}:{m.group(1) if m else 1}: {e}") from None
    lines = key_lines(text)
    eof = max(len(text.splitlines()), 1)

    def at(table, key=None):
        """path:line: of a key (or, when it is missing, of its table)."""
        n = lines.get((table, key)) or lines.get((f"{table}.{key}", None)) \
            or lines.get((table, None)) or min(
                (v for (t, k), v in lines.items() if k is None and
                 t.startswith(table + ".")), default=eof)
        return f"{path}:{n}: "
    r = rules()
    sizes = {}
    for kind, wmax in (("nmos", WN_MAX), ("pmos", WP_MAX)):
        sect = data.get(kind)
        if not isinstance(sect, dict):
            raise TemplateError(f"{path}:{eof}: missing section [{kind}]")
        model = sect.get("model")
        if MODELS.get(model) != kind[0]:
            raise TemplateError(at(kind, "model") + f"[{kind}] model must be "
                                f"sg13_hv_{kind}, not {model!r}")
        l = float(sect.get("l", 0))
        lmin = r.l_min_n if kind == "nmos" else r.l_min_p
        rule = "Gat.a3" if kind == "nmos" else "Gat.a4"
        if l < lmin - 1e-9:
            raise TemplateError(at(kind, "l") + f"[{kind}] l = {l} is below "
                                f"the kit minimum {lmin} ({rule})")
        for role, v in sect.get("roles", {}).items():
            where = at(f"{kind}.roles", role) + f"[{kind}.roles] {role}"
            try:
                w, nf = float(v["w"]), int(v.get("fingers", 1))
            except (KeyError, TypeError, ValueError):
                raise TemplateError(f"{where}: needs w = <um> and "
                                    f"fingers = <int>") from None
            s = Size(model, w, l, nf)
            if nf < 1:
                raise TemplateError(f"{where}: fingers must be >= 1")
            if s.wf < r.w_min - 1e-9:
                raise TemplateError(
                    f"{where}: finger width {s.wf} um is below the rule "
                    f"minimum {r.w_min} um (hvmosgate min_w)")
            if s.wf > wmax + 1e-9:
                raise TemplateError(
                    f"{where}: finger width {s.wf} um exceeds the row's "
                    f"largest finger {wmax} um (zadiab.arch); add fingers")
            if abs(round(s.wf / r.grid) * r.grid - s.wf) > 1e-9:
                raise TemplateError(f"{where}: finger width {s.wf} um is off "
                                    f"the {r.grid} um grid")
            sizes[(kind[0], role)] = s
    drive = data.get("drive", {}).get("scaled", [])
    return Template(path, sizes, frozenset(drive))
