"""What balancing costs (zadiab.char.balcost): the unbalanced network is the
cell without its balancing branches, dummies and their nodes' pull-downs;
the committed reports/balancing.csv has a row for every cell that carries
balancing devices, and balancing costs energy there (it adds charge thrown
away every cycle) while it lowers the NED."""
import csv

from zadiab import cdl
from zadiab.char import balcost
from zadiab.library import netlist_paths


def _cell(name):
    return cdl.read(next(p for p in netlist_paths() if p.stem == name))


def test_and2_without_its_branch():
    c = _cell("zadiab_cssal_and2_x1")
    gone = {d.name for d in c.devices} - {d.name for d in
                                          balcost.unbalanced(c)}
    # MB's two joins, its pull-down, and the two dummies
    assert gone == {"MN15", "MN16", "MN17", "MN18", "MN19"}
    assert not any(d.role in balcost.ROLES for d in balcost.unbalanced(c))


def test_every_balanced_cell_is_reported():
    with open(balcost.OUT, newline="") as f:
        rows = {r["cell"]: r for r in csv.DictReader(f)}
    assert set(rows) == {c.name for c in balcost.balanced_cells()}
    for r in rows.values():
        assert float(r["mean_e_after_fj"]) > float(r["mean_e_before_fj"])
        assert float(r["ned_after"]) < float(r["ned_before"])
