# Specification limits

The limits the library is held to, each stated once here with the one place
in the code that holds it (`tests/test_spec.py` reads this table and
compares every value with its code).  A limit not yet met is a row of
`reports/shortfalls.md`; none is waived.  Where each limit is checked
and which tests probe it just past its limit: `docs/gates.md`.

| limit | value | code | what it bounds |
| --- | --- | --- | --- |
| CSSAL NED, typ 1 MHz | 0.02 | `zadiab.shortfalls: NED_MAX[("typ", "1")]` | every CSSAL cell with Cx, extracted, real drivers and loads (`reports/security.csv`) |
| CSSAL NED, typ 10 MHz | 0.02 | `zadiab.shortfalls: NED_MAX[("typ", "10")]` | as above |
| CSSAL NED, slow 10 MHz | 0.03 | `zadiab.shortfalls: NED_MAX[("slow", "10")]` | as above |
| CSSAL NSD, typ 1 MHz | 0.005 | `zadiab.shortfalls: NSD_MAX[("typ", "1")]` | as above |
| CSSAL NSD, typ 10 MHz | 0.005 | `zadiab.shortfalls: NSD_MAX[("typ", "10")]` | as above |
| CSSAL schematic NED, ideal inputs | 0.01 | `zadiab.shortfalls: SCH_IDEAL_NED_MAX` | every CSSAL cell with Cx on its sized schematic, inputs from ideal sources, typ 10 MHz (`reports/security.csv`, `ideal_ned`) |
| SyAL NED below ECRL's | 4 x | `zadiab.shortfalls: SYAL_NED_FACTOR` | extracted, the same bench, typ 1 and 10 MHz and slow 10 MHz (`reports/security.csv`) |
| twin coupling, absolute | 0.05 fF | `zadiab.char.coupling: TOL_F * 1e15` | every twin pair's capacitance to every other net, extracted (`reports/coupling.csv`) |
| twin coupling, relative | 5 % | `zadiab.char.coupling: TOL_REL * 100` | as above: the larger of the two terms is the limit |
| re-simulated arcs against the table | 10 % | `zadiab.char.liberty: ARC_TOL * 100` | every `cell_rise` and `cell_fall` of Y and Y_N re-simulated on the extracted cell (`tests/test_char.py`) against the committed table (`views/zadiab_char.json`), of the table's figure |
| verification: delays | 10 % | `zadiab.verify.compare: TOLERANCES["delay"][0] * 100` | every Liberty `cell_rise` and `cell_fall` of Y and Y_N against the independent bench (`zadiab/verify/`, `reports/verification.csv`), of the bench's figure |
| verification: transitions | 10 % | `zadiab.verify.compare: TOLERANCES["transition"][0] * 100` | every `rise_transition` and `fall_transition`, as above |
| verification: internal power | 10 % | `zadiab.verify.compare: TOLERANCES["internal_power"][0] * 100` | every `rise_power` and `fall_power`, as above |
| verification: pin capacitances | 10 % | `zadiab.verify.compare: TOLERANCES["capacitance"][0] * 100` | every input rail's and clock pin's `capacitance`, as above |
| verification: energies | 10 % | `zadiab.verify.compare: TOLERANCES["energy"][0] * 100` | `mean_e_fj`, `min_e_fj`, `max_e_fj` of `reports/security.csv` (10 MHz), as above; the committed min <= mean <= max besides |
| verification: peak VPC current | 10 % | `zadiab.verify.compare: TOLERANCES["peak"][0] * 100` | `peak_vpc_ua`, as above |
| verification: per-transition energies | 10 % | `zadiab.verify.compare: TOLERANCES["energy"][0] * 100` | every `mean_e_fj` of `reports/transitions.csv` (`reports/security.md`'s per-input, per-transition tables: typ, 10 MHz, each cell, input and transition), as above |
| verification: per-transition peak VPC current | 10 % | `zadiab.verify.compare: TOLERANCES["peak"][0] * 100` | every `peak_vpc_ua` of `reports/transitions.csv`, as above |
| verification: NED, relative | 25 % | `zadiab.verify.compare: TOLERANCES["ned"][0] * 100` | `ned`, as above; passes within either NED term |
| verification: NED, absolute | 0.003 | `zadiab.verify.compare: TOLERANCES["ned"][1]` | as above |
| verification: NSD, relative | 25 % | `zadiab.verify.compare: TOLERANCES["nsd"][0] * 100` | `nsd`, as above; passes within either NSD term |
| verification: NSD, absolute | 0.001 | `zadiab.verify.compare: TOLERANCES["nsd"][1]` | as above |
| library synthesis work | 1315000 steps | `zadiab.shortfalls: BUILD_MAX_STEPS` | the router's search steps summed over every cell of the library, failed placements and levels included (`make buildtime`, `reports/build.csv`, `search_steps`); see below |
| VPC rail IR drop | 1 % | `zadiab.shortfalls: RAIL_DROP_MAX * 100` | of the typical corner's 3.3 V: the worst drop along a Metal2 VPC rail in the budget row (`docs/architecture.md`, The VPC rail), every cell of the row at its committed peak current at once (`zadiab.docs.rail_budget`); see below |

## Independent verification

Every entry of the committed Liberty views, every security figure of
`reports/security.csv` and every per-input, per-transition figure of
`reports/transitions.csv` must agree with the independent bench
(`zadiab/verify/`, `docs/characterisation.md`, "Independent
verification") within the rows above: the difference at most the relative
term times the bench's figure, or the absolute term where one is given
(NED and NSD: 0.004 against 0.006 is not a 50 % error), whichever is
larger; the committed min, mean and max energy also in that order.  Tight
enough that a value off by a factor of 2, a rise given for a fall, Y's
figure given for Y_N's on a cell whose rails differ (2N-2N2P AND2), a
min given for a max, an input's 0->1 figures given for its 1->0 and one
input's figures given for another's (2N-2N2P AND2, where they differ by
more than the tolerance) all fail (`tests/test_verify.py`, damaged copies);
loose enough for what two benches with different stimulus orders and
energy integrations legitimately differ by (about 1 % on the energies,
under 5 % on the smallest pin capacitances, up to 9 % on the
per-transition energies of the smallest cycles: the 2N-2N2P AND2's and
INV's 0->0 and 1->1, 4-10 fJ, where the independent bench's time step
adds 0.2-0.4 fJ to every cycle, `zadiab/verify/deck.py`, `STEPS`, and in
some cycles the vector before the pair, in which the two orders differ,
up to 0.8 fJ more; the closest, the 2N-2N2P AND2's A 0->0, at 0.910).
An entry that does not agree is a row of `reports/shortfalls.md`.

## Library synthesis work

The build is held to a count of work, not to seconds: the search steps
(states the router's A* expands, `zadiab/synth/search.py`) that
synthesising every cell of the library spends, summed over the library -
every routing tried counts, the placements and symmetry levels that fail
as well as the one that routes (`CellGeometry.steps`,
`zadiab/synth/__init__.py`).  Each cell is synthesised alone, so the count
is the same on every machine, for any number of processes and any hash
seed (measured: 1 195 449 on two runs with 2 processes and one with 1
process and another hash seed; `tests/test_synth.py` checks one cell
across hash seeds); a limit in wall-clock seconds was not (the same build
measured 24.4 s on one machine and 38.6 s on another), and the number of
processes is therefore no part of the limit.  The limit is the measured
1 195 449 plus 10 %, rounded up to the thousand.  The count is exact, so
the margin is not for measurement noise: it leaves room for a small cell
or a change to the templates that adds a little search, while a cell that
newly spends its whole level-3 budget without routing there
(`MIRROR_STEPS`, 500 000, `docs/architecture.md`), or MAJ3 (470 443
steps, the most) searching a third more, exceeds it.  `reports/build.csv` keeps the wall time, the synthesis time
and the slowest cell for information; a CSV without `search_steps` is
listed as not measured.

## VPC rail IR drop

The power clock reaches a cell through its row's Metal2 VPC rail, fed at
each end through a feedthrough column's Via2 and Via3 cuts: what the rail
and the cuts drop, the cell's outputs lose in swing.  The function check
asks a true rail to reach 0.9 VDD; the rail may take a tenth of that
margin, 1 % of VDD (33 mV at the typical corner's 3.3 V).  It is stated for
the budget row (150 um of row between two feedthrough columns, packed with
the cell that draws the most VPC current per um, every cell peaking at
once), from the committed peak currents (`reports/security.md`) and the
kit's sheet and via resistances; a drop above it is a row of
`reports/shortfalls.md` (`zadiab.shortfalls.rail_drop`).  The energy lost
in the rail is reported beside it for information.

## Twin coupling

Twins are the nets that stand in for each other when the data change:
Y and Y_N, each input's two rails, and the internal nodes of the input
network that one input pattern charges where another charges the other
(AND2's M and MB, XOR2's S1 and S2, MAJ3's K1, K1_N, KB1 and KB1_N).  For
each pair and every other net, the capacitances (Magic's coupling and
ground capacitance, plus each diffusion's junction capacitance to its bulk
at the kit model's zero-bias figures) agree within 0.05 fF or 5 % of the
larger, whichever is larger.  Where another twin pair always changes
with the pair (an inverter's Y rises exactly when A does, never with A_N),
what one twin couples to a net stands for what the other couples to that
net's twin (Y to A against Y_N to A_N); pairs that change independently (an
AND2's Y and its input A) are compared net for net.  0.05 fF swinging 3.3 V is about 0.5 fJ, a
quarter of the NED budget of the smallest CSSAL cell.  The other members of
a pair's own group are left out of its comparison.  Required of CSSAL and
the row cells; the other styles are reported for comparison
(`zadiab/char/coupling.py`, `tests/test_coupling.py`).
