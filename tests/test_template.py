"""The device template: sizes per role, checked against the rules."""
import pytest

from zadiab import template
from zadiab.template import TemplateError

GOOD = template.DEFAULT.read_text()


def test_default_template_loads():
    t = template.load()
    s = t.size("sg13_hv_nmos", "latch")
    assert s.l == pytest.approx(0.45)
    assert t.size("sg13_hv_pmos", "supply").fingers == 2


def test_drive_scales_fingers():
    t = template.load()
    s1, s2 = t.size("sg13_hv_nmos", "input"), t.size("sg13_hv_nmos",
                                                     "input", drive=2)
    assert s2.fingers == 2 * s1.fingers and s2.wf == s1.wf


def _line(text):
    """The line of the committed template that starts with text."""
    return next(i for i, ln in enumerate(GOOD.splitlines(), 1)
                if ln.startswith(text))


@pytest.mark.parametrize("edit, words", [
    (("latch  = { w = 0.60", "latch  = { w = 0.20"), ["latch", "min_w"]),
    (("l = 0.45", "l = 0.30"), ["l = 0.3", "Gat.a3"]),
    (("recovery = { w = 1.00", "recovery = { w = 1.50"), ["recovery",
                                                          "largest finger"]),
    (('model = "sg13_hv_pmos"', 'model = "sg13_hv_nmos"'), ["[pmos] model"]),
])
def test_bad_sizes_name_file_line_role_rule(tmp_path, edit, words):
    """Each error names the file and the line of the key at fault."""
    p = tmp_path / "devices.toml"
    p.write_text(GOOD.replace(*edit, 1))
    with pytest.raises(TemplateError) as e:
        template.load(p)
    msg = str(e.value)
    assert msg.startswith(f"{p}:{_line(edit[0])}: ")
    for w in words:
        assert w in msg


def test_unknown_role_and_model():
    t = template.load()
    with pytest.raises(TemplateError, match="role 'nosuch'"):
        t.size("sg13_hv_nmos", "nosuch")
    with pytest.raises(TemplateError, match="unknown device model"):
        t.size("sg13_lv_nmos", "latch")


def test_syntax_error_names_its_line(tmp_path):
    p = tmp_path / "devices.toml"
    p.write_text(GOOD.replace("[pmos]\n", "[pmos\n", 1))
    with pytest.raises(TemplateError, match=f"^{p}:{_line('[pmos]')}: "):
        template.load(p)
