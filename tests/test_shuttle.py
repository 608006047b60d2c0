"""The shuttle's density verdict (zadiab.block.shuttle.density_failures)
on the kit density deck's report of the committed shuttle (tests/cases/
shuttle): every layer inside its limits passes; one layer moved just past
its minimum or its maximum fails there alone.  No DRC run."""
from pathlib import Path

import pytest

from zadiab.block import shuttle

CASE = Path(__file__).resolve().parent / "cases" / "shuttle" / \
    "density_report.txt"


def _read(d: Path) -> dict:
    # the deck's log, under the name its run gives it (logs are not
    # committed: the case is a .txt)
    (d / "zadiab_shuttle_zadiab_shuttle_density.log").write_text(
        CASE.read_text())
    return shuttle.densities(d)


def _dens():
    import tempfile
    with tempfile.TemporaryDirectory() as d:
        return _read(Path(d))


def test_the_deck_report_is_read_with_its_limits():
    d = _dens()
    assert d["Activ"] == (38.62, "Min = 35.00%,  Max = 55.00%")
    assert d["LBE"] == (0.0, "Max = 20.00%")
    assert shuttle.density_failures(d) == []


#: every limit the deck states: (layer, Min or Max, value %)
LIMITS = [(layer, kind, float(v)) for layer, (_, lim) in
          _dens().items()
          for kind, v in shuttle._LIMIT.findall(lim)]


@pytest.mark.parametrize("layer,kind,limit", LIMITS,
                         ids=[f"{a}-{b}" for a, b, _ in LIMITS])
def test_one_layer_just_past_one_limit_fails_alone(layer, kind, limit):
    d = _dens()
    sign = -1 if kind == "Min" else 1
    d[layer] = (limit - sign * 0.01, d[layer][1])      # just inside
    assert shuttle.density_failures(d) == []
    d[layer] = (limit + sign * 0.01, d[layer][1])      # just past
    assert shuttle.density_failures(d) == [
        (layer, limit + sign * 0.01, f"{kind} = {limit:.2f}%")]
