# Specification limits

The limits the library is held to, each stated once here with the one place
in the code that holds it (`tests/test_spec.py` reads this table and
compares every value with its code).  A limit not yet met is a row of
`reports/shortfalls.md`; none is waived.

| limit | value | code | what it bounds |
| --- | --- | --- | --- |
| CSSAL NED, typ 1 MHz | 0.02 | `zadiab.shortfalls: NED_MAX[("typ", "1")]` | every CSSAL cell with Cx, extracted, real drivers and loads (`reports/security.csv`) |
| CSSAL NED, typ 10 MHz | 0.02 | `zadiab.shortfalls: NED_MAX[("typ", "10")]` | as above |
| CSSAL NED, slow 10 MHz | 0.03 | `zadiab.shortfalls: NED_MAX[("slow", "10")]` | as above |
| CSSAL NSD, typ 1 MHz | 0.005 | `zadiab.shortfalls: NSD_MAX[("typ", "1")]` | as above |
| CSSAL NSD, typ 10 MHz | 0.005 | `zadiab.shortfalls: NSD_MAX[("typ", "10")]` | as above |
| SyAL NED below ECRL's | 4 x | `zadiab.shortfalls: SYAL_NED_FACTOR` | extracted, the same bench, typ 1 and 10 MHz and slow 10 MHz (`reports/security.csv`) |
| twin coupling, absolute | 0.05 fF | `zadiab.char.coupling: TOL_F * 1e15` | every twin pair's capacitance to every other net, extracted (`reports/coupling.csv`) |
| twin coupling, relative | 5 % | `zadiab.char.coupling: TOL_REL * 100` | as above: the larger of the two terms is the limit |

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
