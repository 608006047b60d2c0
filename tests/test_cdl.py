"""The CDL reader: good netlists read, bad ones fail naming file and line;
the sized CDL writer lists every finger with its drawn diffusions."""
import re

import pytest

from zadiab import cdl, template
from zadiab.cdl import CDLError
from zadiab.library import netlist_paths

GOOD = """* test
.SUBCKT zadiab_cssal_t_x1 A A_N Y Y_N VPC DISCHG EVAL CX VSS VNW
*.PININFO A:I A_N:I Y:O Y_N:O VPC:I DISCHG:I EVAL:I CX:I VSS:B VNW:B
MN1 Y A VSS VSS sg13_hv_nmos role=latch
MN2 Y_N A_N VSS VSS sg13_hv_nmos role=latch
MP1 Y Y_N VNW VNW sg13_hv_pmos role=recovery
MP2 Y_N Y VNW VNW sg13_hv_pmos role=recovery
.ENDS
"""


def write(tmp_path, text, name="zadiab_cssal_t_x1"):
    p = tmp_path / f"{name}.cdl"
    p.write_text(text)
    return p


@pytest.mark.parametrize("path", netlist_paths(), ids=lambda p: p.stem)
def test_library_netlists_read_and_size(path):
    c = cdl.read(path)
    assert c.name == path.stem
    sz = cdl.sizes(c, template.load())
    assert set(sz) == {d.name for d in c.devices}


def _drawn(c, flip=()):
    """Every finger of a cell 'drawn' between its own nets (drain left),
    1 um2 and 4 um a side; the fingers named in flip drawn the other way
    round."""
    from zadiab.synth.place import Junction
    out = {}
    for d in c.devices:
        for fn in cdl.finger_names(d.name, cdl.sizes(c, template.load())[
                d.name].fingers):
            lr = (Junction(d.d, 1.0, 4.0), Junction(d.s, 0.5, 3.0))
            out[fn] = lr[::-1] if fn in flip else lr
    return out


def test_sized_text_lists_fingers_with_their_diffusions(tmp_path):
    c = cdl.read(write(tmp_path, GOOD.replace("role=latch", "role=eval")))
    text = cdl.sized_text(c, template.load(), _drawn(c, flip={"MN1_2"}))
    lines = [ln.split() for ln in text.splitlines() if ln.startswith("M")]
    assert [t[0] for t in lines] == ["MN1_1", "MN1_2", "MN2_1", "MN2_2",
                                     "MP1", "MP2"]
    # each side goes to the terminal on its net, however the finger lies
    for t in lines:
        assert "ng=1" in t
        assert {"as=0.5p", "ad=1p", "ps=3u", "pd=4u"} <= set(t)


def test_sized_text_refuses_a_finger_drawn_on_other_nets(tmp_path):
    from zadiab.synth.place import Junction
    c = cdl.read(write(tmp_path, GOOD))
    drawn = _drawn(c)
    drawn["MN2"] = (Junction("Y", 1.0, 4.0), drawn["MN2"][1])
    with pytest.raises(CDLError, match="finger MN2 drawn between Y and VSS"):
        cdl.sized_text(c, template.load(), drawn)
    del drawn["MN2"]
    with pytest.raises(CDLError, match="finger MN2 of MN2 is not in the"):
        cdl.sized_text(c, template.load(), drawn)


def test_sized_text_refuses_a_finger_named_like_a_device(tmp_path):
    text = GOOD.replace("role=latch", "role=eval").replace("MN2 ", "MN1_2 ")
    c = cdl.read(write(tmp_path, text))
    where = re.escape(f"{tmp_path}") + ".*:4: "
    with pytest.raises(CDLError, match=where + ".*finger MN1_2 would be"):
        cdl.sizes(c, template.load())


def test_good(tmp_path):
    c = cdl.read(write(tmp_path, GOOD))
    assert [d.name for d in c.devices] == ["MN1", "MN2", "MP1", "MP2"]


@pytest.mark.parametrize("edit, line, words", [
    (("sg13_hv_nmos role=latch\nMN2", "sg13_hv_nfet role=latch\nMN2"), 4,
     "unknown model"),
    (("MN1 Y A VSS VSS", "MN1 Y A VSS"), 4, "fields"),
    (("MN2 Y_N A_N VSS VSS sg13_hv_nmos role=latch",
      "MN2 Y_N A_N VSS VSS sg13_hv_nmos role=latch w=1u"), 5,
     "sizes are not written"),
    (("MP1 Y Y_N VNW VNW sg13_hv_pmos role=recovery",
      "MP1 Y Y_N VNW VNW sg13_hv_pmos"), 6, "no role="),
    (("MN2 Y_N A_N VSS VSS", "MN2 Y_N A_N VSS Y"), 5, "bulk must be VSS"),
    (("sg13_hv_nmos role=latch\nMN2", "sg13_hv_nmos role=latch mirror=MN9"
      "\nMN2"), 4, "mirror=MN9 names no other device"),
    (("sg13_hv_nmos role=latch\nMN2", "sg13_hv_nmos role=latch mirror=MP1"
      "\nMN2"), 4, "a device of the other type"),
    (("VSS:B VNW:B", "VSS:B VNW:B Q:I"), 3,
     "*.PININFO names Q, which is not a port"),
    (("VSS:B VNW:B", "VSS:B VNW:B A:O"), 3,
     "pin A has a direction already (line 3)"),
    (("role=recovery\nMP2", "role=recovery w=\nMP2"), 6,
     "malformed parameter 'w='"),
    (("MN1 Y A VSS VSS sg13_hv_nmos", "MN1 Y A VSS role=latch VSS "
      "sg13_hv_nmos"), 4, "after the parameters"),
    ((" VSS VNW\n*.PININFO", " VSS VNW,\n*.PININFO"), 2,
     "port 'VNW,' is not a plain name"),
    (("MN2 Y_N A_N VSS VSS", "MN2 Q A_N Q VSS"), 5,
     "internal net Q touches device MN2 only (drain, source)"),
])
def test_errors_name_file_and_line(tmp_path, edit, line, words):
    p = write(tmp_path, GOOD.replace(*edit))
    with pytest.raises(CDLError) as e:
        cdl.read(p)
    assert f"{p}:{line}:" in str(e.value)
    assert words in str(e.value)


@pytest.mark.parametrize("edit, line, words", [
    ((" VSS VNW\n*.PININFO", " VNW\n*.PININFO"), 2, "missing pin VSS"),
    ((" CX VSS VNW\n*.PININFO", " VSS VNW\n*.PININFO"), 2,
     "missing pin CX"),
    (("Y_N:O VPC:I", "VPC:I"), 3, "no *.PININFO direction for Y_N"),
    ((GOOD.splitlines(True)[2], ""), 2, "no *.PININFO line"),
    ((".ENDS\n", ""), 7, "(line 2) has no .ENDS"),
    ((".SUBCKT zadiab_cssal_t_x1", ".SUBCKT zadiab_cssal_u_x1"), 2,
     "must be named like its file"),
])
def test_structure_errors(tmp_path, edit, line, words):
    p = write(tmp_path, GOOD.replace(*edit))
    with pytest.raises(CDLError) as e:
        cdl.read(p)
    assert str(e.value).startswith(f"{p}:{line}: ") and words in str(e.value)


def test_a_dead_end_only_on_a_dummy(tmp_path):
    """A dummy's dead-end diffusion (zadiab_2n2n2p_and2_x1's Z) is allowed;
    the same net on any other device is a floating node."""
    dummy = GOOD.replace(".ENDS", "MD1 Y VSS Z VSS sg13_hv_nmos role=dummy"
                         "\n.ENDS")
    assert len(cdl.read(write(tmp_path, dummy)).devices) == 5
    with pytest.raises(CDLError, match=r":8: net Z appears once in the "
                       r"subcircuit \(source of MD1\)"):
        cdl.read(write(tmp_path, dummy.replace("role=dummy", "role=input")))


def test_unused_port(tmp_path):
    text = GOOD.replace(" VSS VNW\n*.PININFO", " B VSS VNW\n*.PININFO") \
        .replace("VSS:B VNW:B", "B:I VSS:B VNW:B")
    with pytest.raises(CDLError, match=":2: port.*connect to no device"):
        cdl.read(write(tmp_path, text))


def test_a_cell_without_devices_carries_rails_only(tmp_path):
    """A row cell without devices may have only rail ports."""
    body = "\n".join(line for line in GOOD.splitlines()
                     if not line.startswith("M")) + "\n"
    with pytest.raises(CDLError, match=":2: .*signal ports but no devices"):
        cdl.read(write(tmp_path, body))
    rails = body.replace("A A_N Y Y_N ", "").replace(
        "A:I A_N:I Y:O Y_N:O ", "")
    c = cdl.read(write(tmp_path, rails))
    assert c.devices == [] and "CX" in c.ports
