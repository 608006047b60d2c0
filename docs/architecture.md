# zadiab cell architecture

Every zadiab cell is one row tall and sits on its own SITE.  The numbers
below live in one module, `zadiab/arch.py`; rule values come from
`zadiab/rules.py` (PDKMaster's description of SG13G2).  The table at the end
is generated from that module (`python -m zadiab.docs`), and a test fails if
it is out of date.

![A cell drawn to scale with the row's levels](architecture.svg)

*The picture: `zadiab_cssal_invbuf_x1` to scale (green Activ, red GatPoly,
blue Metal1, purple Metal2, pink Metal3, dark-green NWell, yellow pSD), with
the fixed levels of the row on the right.  The dashed box is the
prBoundary.*

## The row, bottom to top

A row belongs to one power-clock **phase**.  Besides the Metal1 supply
rails, every cell carries the four clock nets of its phase as **Metal2
rails from edge to edge**, so the cells of a row abut into continuous
rails; a cell whose devices use fewer clocks (the row cells, the `_nocx`
cells) still carries all four.

| band | what is there | why |
| --- | --- | --- |
| y = 0 | **VSS rail** (Metal1, `rail_w` wide, centred on the row edge) over the **contacted bottom segment of the ptap ring** | the rail carries only VSS, the substrate tie; rows flipped about it share it.  No Metal2, Via1, Via2 or Metal3 in this band, in any cell: the row across the rail is flipped and may sit shifted by any number of sites, so nothing but the rail, the ring and its contacts (one per site) may straddle the edge |
| track 1 | **EVAL rail** (Metal2, minimum width) | drives NMOS gates only (the Eval switch): a Metal1 stub down over the gate reaches it |
| NMOS block | NMOS fingers, bottom-aligned `ring_gate` above the ring; gate contacts in one row above the widest finger | one gate-contact row keeps every gate a straight rectangle from end cap to contact |
| track 2 | **DISCHG rail** (Metal2, minimum width), over the lower half of the NMOS strip | NMOS pull-downs and Cx reach it over their gates; the PMOS supply switch through Metal2 |
| track 3 | free over the NMOS diffusion; **quiet**: no input runs along it.  In the feedthrough, its VSS bar (`feed_tracks`) | where the NMOS sources and drains reach Metal2 without crossing the gate-contact row (taking it for a rail left XOR3 and MAJ3 unroutable).  Inputs reach it with a stub but never run along it: they move while every clock of the cell moves, so a rail pays for the coupling of an input that falls beside it (QA `track.quiet`) |
| top ptap segment | bare Activ + pSD, so signal Metal1 crosses it; contacted pads at the cell corners and, in cells wider than two LU.d reaches, stub-wide pads between terminal columns (where no stub has to pass); a dummy's gate (gate on VSS) is tied down onto it | the ring is closed (see LU.d) |
| PWell gap | free; Metal2 routing tracks run over it | NW.f1 (0.62 um NWell to a ptap in ThickGateOx) plus spare height for routing |
| NWell edge | `nw_lo` | NW.e1 (0.62 um NWell around the ntap in ThickGateOx) below the ntap ring |
| bottom ntap segment | bare Activ in NWell | closes the PMOS ring; Metal1 crosses it |
| track 12 | **shield**: Metal2 only for clock nets and the supply node P | no data net (input, output, internal node) runs beside the CX rail: CX's edges meet the data nets in different states (one input rail starts rising in the wait, while CX pulses), so a coupling one has and the other has not would show the data in CX's energy (`zadiab/char/coupling.py` checks the extraction) |
| track 13 | **CX rail** (Metal2, minimum width), at the PMOS gate-contact row | the gate of the equalising transistor Cx, a short pulse at the start of the wait while DISCHG is high (`docs/characterisation.md`).  The PMOS gates reach lower tracks, and both blocks reach this one in Metal2 without crossing another rail |
| PMOS block | gate contacts in one row below the widest finger; PMOS fingers top-aligned `ring_gate` below the ring; pSD around them | mirror image of the NMOS block |
| tracks 14-15 | **VPC rail** (Metal2, two tracks as one wire: TRACK + M2.a = 0.68 um) over the PMOS diffusion | the power clock: the only rail that carries the cells' charge (its IR drop and loss below) |
| track 16 | free over the PMOS diffusion; **quiet** as track 3.  In the feedthrough, its VNW bar | the PMOS sources and drains reach Metal2 here without crossing the gate-contact row.  2.4 fF of AND2's A_N along it made the VPC rail draw 34 fJ more whenever A was 0 |
| y = H | **VNW rail** (Metal1) over the **contacted top segment of the ntap ring** | the NWell tie; rows flipped about it share it |

The whole cell (and `tgo_overhang` beyond its outermost Activ) is covered by
**ThickGateOx**: every device is a 3.3 V `sg13_hv_nmos`/`sg13_hv_pmos`.
The cell boundary is drawn on the kit's cell-boundary layer
(prBoundary.boundary, 189/4), as the kit's own `sg13g2_stdcell` cells do.

### Rings

Each NMOS block is enclosed by one closed **ptap ring** (Activ + pSD), each
PMOS block by one closed **ntap ring** (Activ in NWell, no pSD).  The kit's
`ptap1`/`ntap1` PCells are not used: they extract as resistors in LVS.  Ring
Activ is `ring_w` wide: one contact plus Cnt.c on both sides.  The ring is
contacted under the rails (one contact per site, at the same x in every cell,
so Cnt.b holds between neighbours) and at the four corners of the bare
segments, where a `tap_pad` Metal1 pad satisfies M1.d.  When a cell is wider
than two `tap_reach`es, more pads are added along the bare segments so that no
point of a ring is further than LU.d/LU.d1 (6 um) from a contact.  A pad
stands a Metal1 space clear of every terminal column whose stub may have to
cross the ring; where no such place is in reach (a dense PMOS strip, as in
`row_buf_x4`), a pad on the ntap ring may stand under a PMOS diffusion on
VPC, whose stub rises to the VPC rail over the strip and never crosses the
ring.

`ring_gate` is the smallest distance from a ring's inner edge to a gate.  It
is derived as the largest of: pSD of the ptap to an NFET gate (pSD.c1 +
pSD.j1), pSD around a PFET gate to the ntap (pSD.i1 + pSD.d1), and along L the
contacted end diffusion plus Act.b / pSD.d / pSD.c + pSD.d1.  Fingers narrower
than the largest finger keep exactly `ring_gate` to the rail-side ring and
more to the other.

### Abutment

Cells abut on the site grid (`site_w`).  The left and right ring segments
(ptap and ntap) are **centred on the cell edges**, so neighbours draw the same
segment on top of each other and their rings merge into one ladder; a lone
cell still has a closed ring.  The rails (Metal1 supplies and Metal2
clocks), the contacted ring segments under them, NWell (`nw_overhang`
beyond the ntap ring) and ThickGateOx reach the cell boundary (or cross it
by the same amount) in every cell, so they merge with the neighbour's
identical shapes.  Nothing else crosses: signal Metal1 keeps `edge_m1` and
Metal2 `edge_m2` from the sides, so two cells' wires are at least one space
apart.  (A one-site cell's thin clock rails would be below M2.d alone:
they reach past both sides, over the rails every neighbour draws there.)  Rows flip about their rails (`SYMMETRY Y` on the
SITE; cells are `SYMMETRY X Y`), sharing VSS with the row below or VNW with
the row above.

### Tracks and pins

Metal2 runs **horizontally** in the cell on tracks `track` apart, track k at
y = k x `track`; the row is `row_tracks` tracks high, so rows keep the tracks
of the kit's 0.48 um grid.  Tracks 1 .. `row_tracks`-1 are inside the cell;
the clock rails take theirs (`clock_rails`), the rest are the cell router's.
Signal pins (A, A_N, Y, Y_N, ...) are Metal2 pieces at least `pin_min_len`
long on whichever inner track the cell's router chose, kept free of our
Metal3 and a space plus a Via2 pad from other nets' Metal2, so a router
lands a Via2 anywhere on them; a true pin and its complement are mirror
images.

In the LEF the rails are pins with `USE POWER` (VSS `GROUND`) and `SHAPE
ABUTMENT`: power clocks are power nets, and a block joins them to its
straps, never routes them as signals.  Every Metal1, Metal2 and Metal3
shape of a cell is in a pin or an obstruction, and nothing else is
(`tests/test_lef.py` compares every macro with its GDS): a signal pin is
its track piece with the net's Metal2 within reach of a via on it, the
rest of its net is an obstruction.

### Antenna data

Every pin but the supplies carries the antenna areas a router's antenna
checker (OpenROAD's `check_antennas`) weighs against the metal it adds to
the pin's net, in the kit's form:

    PIN Y
      ...
      ANTENNADIFFAREA 1.204 LAYER Metal2 ;
      ANTENNAMODEL OXIDE1 ;
        ANTENNAGATEAREA 0.72 LAYER Metal2 ;

`zadiab/antenna.py` reads them from the cell's layout with KLayout's
netlist extraction (`klayout.db.LayoutToNetlist`), net by net, the nets
named by their labels: GatPoly, Cont, Metal1, Via1, Metal2, Via2 and Metal3
connected as the kit stacks them; the **gate area** is GatPoly over Activ
on the net's poly, the **diffusion area** the source/drain Activ (Activ
outside GatPoly, n+ outside NWell and p+ inside it) that the net's Cont
lands on.  The ptap and ntap rings conduct but count as no junction.  A
net that reaches gates gets `ANTENNAMODEL OXIDE1` and `ANTENNAGATEAREA`
(outputs too: the cross-coupled pairs gate them), one that reaches
diffusion `ANTENNADIFFAREA` (outputs, VPC); the clock rails DISCHG, EVAL
and CX gate the devices they switch.  Each is given on every layer of the
pin's ports, the layer a router's wire meets the pin on: the kit's Metal1
cells name Metal1, its Metal2-pinned macros (the SRAMs) Metal2, so our
Metal2 pins name Metal2.  The areas are exact to the database unit.

All our devices are thick-oxide (ThickGateOx) and still `OXIDE1`: the kit's
technology LEF states its antenna ratios for OXIDE1 alone (the LEF
default; there is no OXIDE2 rule to apply), and its antenna DRC deck takes
every gate alike, so a thick-oxide gate is checked as any other.  VSS and
VNW carry none, as the kit's supply pins: special nets tied to the
substrate and the well in every cell, which no antenna check evaluates.

`tests/test_antenna.py` compares the layout's areas with the sized CDL for
every pin of every cell (W x L x m of the fingers the net gates, the as/ad
of the fingers whose source or drain is on it), to the grid: less than
half a square of the kit's drawing grid apart (every drawn area is a whole
number of such squares).  `tests/test_lef.py` compares
the LEF's statements with the layout (`lef.antenna_against`) and with what
OpenROAD's database holds after reading the kit's tech LEF and ours
(`rows.antenna`, without a warning).

### Row cells

Named `zadiab_row_<function>_x<n>`:

| cell | what |
| --- | --- |
| `fill_x1`, `_x2`, `_x4`, `_x8` | empty sites: rings, wells, ThickGateOx and all six rails continuous (x1 is one solid tap column: a ring with a hole does not fit one site, Act.b) |
| `endcap_x1` | the cell at both ends of every row: the row's ring ladder ends in a solid tap column, with the rails and the NWell and ThickGateOx margins of the row's end inside the block.  (Every cell closes its own rings, so rows need no well-tap cells.) |
| `feedthrough_x1` | **joins a row's rails to the block's straps**: a Metal3 bar over each clock rail (VPC, DISCHG, EVAL, CX) on Via2s, and for VSS and VNW a bar on the free track nearest the rail (`feed_tracks`: 3 and 16) on Via2s over Via1s, each Via1 on a Metal1 stub from the rail; 26 sites wide.  No via or Metal3 of it lies on the row edge, and its Metal2 and Metal3 keep M2.b/2 and M3.b/2 from its sides: it abuts any cell, in rows flipped and shifted against it by any number of sites (the gallery shows it over its own copies at every shift).  LEF `CLASS CORE FEEDTHRU`: OpenROAD's placers treat it as a core cell (a `CORE SPACER` is a filler that `remove_fillers` deletes; a `CORE WELLTAP` is what `tapcell` steps down the rows, and this cell ties no well).  The block flow places one, fixed, in every row at the same x (a column) and draws over the column the Metal4 straps of VSS, VNW and of every phase's four clocks; a strap drops Via3 only on the bars of its own net, in the rows of its own phase, so each phase's clocks cross the rows of the other phases on Metal4 |
| `tie_x1` | dual-rail constant as an adiabatic signal of its row's phase: Y = 1 (rises and falls with VPC), Y_N = 0; a 0 is the same cell read the other way round |
| `buf_x1`, `buf_x4` | the dual-rail buffer (a CSSAL stage with Cx) that the pipeline generator inserts to balance paths; x4 (four times every finger) where a delayed signal has four readers or more |

### Blocks: rows, straps, pins

`zadiab/block/` places and routes a structural netlist (`make block`):
each cell's phase comes from its clock connections, each phase gets whole
rows (interleaved 0, 1, 2, 3, 0, ...) and an OpenROAD fence region over
them; end-caps close every row, a feedthrough column (one per 150 um of
row) carries the straps (Metal4, VSS/VNW/VPC two tracks wide, the others
one), each strap has a block pin at the die's top edge, fill closes the
gaps, and signals route on Metal3..Metal5 over tracks on the cells' own
0.48 um grid.  OpenROAD runs on one thread, its global router seeded with
`OPENROAD_SEED` (`zadiab/arch.py`): a netlist gives the same DEF every
time (`tests/test_house.py`).

Before the rows are planned, the flow checks the netlist's electrical
rules (`zadiab/block/erc.py`): the kit's LVS compares the layout with a
schematic drawn from the same netlist and so cannot see a netlist that
cannot work.  Pin directions are the library LEF's.  Every net has one
driver (a cell output or an input port), every cell input is connected
and driven, a dual-rail input pair X/X_N reads the Y/Y_N of one driver
(swapped is an inversion) or one input port pair `n`/`n_n`, and every
cell output is read, by a cell or an output port, unless its net is
declared `(* unused *) wire n;`.  Phases are physical: a phase's number
is `(* phase = k *)` on the declaration of its clock ports, else the
number that ends its VPC net's name; a stage of phase k reads only phase
k - 1 mod `PHASES` (the power clock of the stage it reads has just
evaluated and holds while this one evaluates).  An input port stands for
the outputs of the phase its `(* phase = k *)` states, or else of the
phase before its readers, which must then be one.  With every edge from
k - 1 to k, a feedback loop closes only on a multiple of `PHASES` stages;
the check reports a loop of another length on its own as well.
`assign a = b;` between two plain nets joins them into one (the port's
name kept) for the check, the P&R netlist and the CDL.  All errors are
reported at once with file and line, and nothing is written for a
refused netlist.

After the kit's DRC and LVS the flow checks the block's function
(`zadiab/block/logic.py`): the structural netlist is simulated in Icarus
Verilog on the cells' Verilog views (`views/zadiab_*.v`: each cell samples
its input pairs when its VPC rises, drives Y = f, Y_N = !f, x when an input
pair is not complementary, and returns both rails to 0 when VPC falls).
The testbench drives every phase's VPC, DISCHG, EVAL and CX as the
VDD/2 crossings of the clocking (`zadiab.char.clocks`), phase k a quarter
period after phase k-1.  Every signal gets a time in phases from the
netlist: a cell is one phase later than its inputs, which must all be of
one time (paths balanced), and sits on the phase of that time modulo 4; an
input read by phase-k cells is written in phase k-1, so the inputs of a
block whose first stage is on phase 0 belong to phase 3 of the cycle
before.  Each vector's inputs are driven as a stage of their phase writes
them (complementary rails while its VPC is high, the null token - both
rails 0 - otherwise), and every cell's pair and every output is read in the
middle of the hold quarter of its phase, as many phases later as its time
says.  Checked always: each cell's pair complementary (no x) for every
vector and never high on both rails; with a reference (`make block
REFERENCE=`, a Verilog module of the true rails of the ports `x`/`x_n`, or
a CSV truth table), every output's true rail equal to the reference's and
its complement the inverse.  The verdict is `function` in `result.json`;
a failure fails the flow and names the vectors or the netlist line.
The netlist simulated is the one P&R reads (assigned nets joined: an
assign that renames an input port points from the port's net, which
Verilog alone would leave undriven), on the physical phases the ERC reads
(`erc.phase_numbers`).  A netlist with a feedback loop is named and not
simulated: the loop's state needs a first value, and the views give x for
an input pair that is not complementary (`zadiab/block/logic.py`, `LOOPS_SIMULATED`, a row of
`reports/shortfalls.md`).

### The VPC rail: IR drop and energy lost

Generated from the committed characterisation (`reports/security.md`),
the kit's technology LEF (sheet and via resistance) and the architecture:

<!-- GENERATED: zadiab.docs rails -->
| figure | value |
| --- | --- |
| budget row | 150 um of row between two feedthrough columns, packed with `zadiab_ecrl_invbuf_x1` (3.36 um, the most VPC current per um): 44.6 cells |
| VPC rail | Metal2, 0.68 um wide, 0.103 ohm/sq (kit LEF): 22.7 ohm over the row |
| peak VPC current | 10.9 uA a cell (typical, 10 MHz, reports/security.md), 0.487 mA for the row, all cells peaking together (one phase) |
| feed | both ends, each through 5.33 ohm of Via2 and Via3 cuts in the feedthrough |
| IR drop (worst, mid-row) | 2.68 mV (1.38 rail + 1.30 vias) of 3.3 V; the limit 1 %, 33 mV (docs/specification.md) |
| energy lost in rail and vias | at most 53.99 fJ a cycle at 10 MHz, 4.32 % of the row's cells' 1250 fJ |
<!-- END GENERATED -->

### Symmetry

A cell's true half is left of its axis (x = width/2) and the complement half
is its mirror image: the same devices in mirrored places, so the same
diffusion.  Which device mirrors which follows the cell's *twins*
(`zadiab/synth/place.py`, `twin_nets`): Y and Y_N are twins, the supplies
and clocks their own, and each input pair X/X_N either twins (X <-> X_N,
as in a self-dual gate) or two nets that are each their own twin.  X <->
X_N throughout is kept where the devices then pair so that every net has
one twin; where they do not, the placer takes the assignment of the inputs
under which every device has a mirror twin whose nets are its nets' twins,
internal nodes included, preferring the one with the most nets that are
their own twin.  XOR2 x1 is the case: with A and A_N each their own twin,
its internal nodes S1 (on B_N's side) and S2 (on B's) are twins, so they
get mirrored diffusion - shared alike, contacted alike - and mirrored
routing (S1 and S2 had 7.67 and 4.34 fF; now 2.33 and 2.32).  A netlist
whose two halves do not hold such twins (AND2's B and B_N, whose mirror
partners are dummies on VSS; MAJ3's balancing nodes KB1/KB2, whose dummies
stand in for K1/K2's series devices with gates on VSS) cannot be drawn
with its data twins as mirror images; `docs/library.md` says what each
needs.

One mirror axis has a limit no netlist removes.  If the halves are
net-for-net mirror images with Y <-> Y_N and every input X <-> X_N, the
mirror image of the network that pulls Y_N down where f = 1 is the network
that pulls Y down where f(not x) = 1, so f(not x) = not f(x): the gate is
its own dual.  INV/BUF, MAJ3 and XOR3 are; AND2, OR2 and AND3 are not, and
have no such map at all (their balancing dummies, gated by VSS, stand
where the mirror wants an input); XOR2 is its own dual in one input at a
time, so one mirror swaps A/A_N or B/B_N, not both; MUX2's balanced network
has no map either.  `coupling.mirror_twins` (`zadiab/char/coupling.py`)
names, per cell, the twin pairs a mirror can make alike and those it
cannot; `reports/shortfalls.md` lists the latter beside each CSSAL cell
short of the NED target, and `tests/test_coupling.py` checks the rule
against every CSSAL netlist.  Making the other pairs alike needs a
construction besides the mirror (twin rails interleaved in a common
centroid, or trimmed by added capacitance), which the synthesiser does not
have.  Metal1 is used only for *stubs* - a terminal (a contacted
diffusion or a gate contact) reaches one Metal2 track by a straight Metal1
stub and a Via1 - and whenever a terminal gets a stub to a track, its mirror
partner gets the mirrored stub to the same track.  So Activ and Metal1 are
exact mirror images, whatever the nets: a dual-rail AND is not its own dual,
so its two halves cannot be net-for-net mirror images, but they are
geometric ones.  The connections themselves run in Metal2 (tracks and short
vertical jogs) and, where two nets must cross (Y and Y_N of every latch) or a
full-width clock track is in the way, hop in Metal3.

The router mirrors them too, as far as a cell lets it, in levels
(`zadiab/synth/route.py`; its parts by job: the board and its checks in
`board.py`, the path search in `search.py`, mirroring in `mirror.py`, pins
in `pins.py`):
level 1 routes Y and Y_N as mirror images of each other (each net's
left-half tree copied, mirrored, for the other; only their two crossings of
the axis differ); level 2 also each clock's branches as their own mirror
image; level 3 also every other net that has a *twin* - the net its
terminals' mirror partners carry: A_N for A in an inverter, a balancing
node MB for M, or the net itself - pins included, a net whose mirrored
routing fails being routed freely (a net whose twin was already routed
freely is routed freely too: there is nothing of its twin to mirror).  A
cell takes the highest level that routes in its first placements
(`zadiab/synth/__init__.py`), so that what one rail of a dual-rail pair
couples to, its twin couples to alike.  Nets without a twin (AND2's B and
B_N, whose mirror partners are dummies on VSS) are routed freely.

At levels 2 and 3 each placement is tried twice: with Y/Y_N's pair drawn
before the clocks' mirrored branches and after them (a Cx gate on the axis
needs its CX branch up the middle, which the outputs' axis crossings can
wall in).  What a router draws before it reads a net order (the rails, the
pair, the clocks' branches) does not depend on the order, nor differ
between levels 2 and 3: it is drawn once per placement and kept, and a
placement whose pair or branches fail at level 3 is not tried again at
level 2.  Levels 3 and 2 together may spend `MIRROR_STEPS` search steps on
a cell before it falls to level 1, so that a cell that cannot route
mirrored does not spend the library's build time failing (ECRL's INV, whose
Y/Y_N pair routes as mirror images in none of its placements, runs out of
them after 5 000 steps and routes at level 0; every other cell routes at
level 3).  The steps a cell's synthesis spends in all, every failed
placement and level included, are its work (`CellGeometry.steps`); summed
over the library they are the build's limit (`docs/specification.md`,
Library synthesis work).

The two axis crossings of a pair are the part that cannot be mirrored, and
much of what is left of a cell's data dependence comes from where they run
(what lies beside one crossing and not the other: the foot E, a clock
rail).  The synthesiser therefore draws them as one *crossing unit*
(`mirror.py`, `_pair_crossed`): each net's left tree is routed to a via
pad on a column beside the axis - one net's on a track, its twin's two
tracks away (pads on one column need that) - and copied, mirrored, for
the other net, so the pads of each net stand mirrored on the other's
track; the unit then joins them by a twist through the axis, one net in
Metal3 from its pad to the axis, across to the other track and on to its
mirrored pad, the other net the same path in Metal2 below it.  The twist
starts at the pads' column or, where that does not route, runs in Metal2
from the pads to the nearest a via may stand to the axis and turns there
(about 1 um of twist).  Everything of the pair but the twist is a mirror
image, the twin pins included (Y_N's pin is the mirror of Y's, with the
path Y's took to its room), and both crossings pass the same neighbours.
A net that is its own twin crosses by one straight piece centred on the
axis, its own mirror image.

Every CSSAL and row cell (the styles whose twins must see the same
capacitance, `zadiab/char/coupling.py`) tries level 3 with crossing units
first, and takes it only if every twin is then drawn as its twin's mirror
image within `UNIT_STEPS` search steps for each kind of twist
(`zadiab/synth/__init__.py`); else it is routed with free crossings as
before.  XOR2 x1, OR2, XOR3, INV nocx x1 and the tie route with wide
twists, INV x1 and BUF x1 with narrow ones.  Where units measured worse
(AND2 x1, AND3, INV nocx x2) or found no unit in 100 000 search steps and would only cost
the build's time (AND2 x2, BUF x4, INV x2, MAJ3, MUX2, XOR2 x2),
`templates/routing.toml` turns them off, with the measurement; in AND2,
AND3 and MAJ3 the data dependence left is in nets a mirror cannot pair
(`docs/library.md`).  A cell may also keep free crossings off the quiet
tracks beside the clock rails, again a per-cell choice there.

## Values

<!-- GENERATED: zadiab.docs -->
| name | value | what |
| --- | --- | --- |
| `site_name` | zadiab_hv | SITE of zadiab rows |
| `site_w` | 0.480 um | site width = Metal2 track pitch |
| `height` | 8.160 um | row height |
| `row_tracks` | 17 | row height in Metal2 tracks |
| `track` | 0.480 um | Metal2 track pitch (horizontal in the cell) |
| `ring_w` | 0.300 um | tap-ring Activ width (Cont + 2 x Cnt.c) |
| `rail_w` | 0.300 um | VSS / VNW rail width (Metal1, centred on the row edge) |
| `ring_gate` | 0.550 um | ring inner edge to nearest gate (min, derived from pSD.j1, pSD.i1, pSD.d/d1, Act.b) |
| `wn_max` | 1.000 um | largest NMOS finger |
| `wp_max` | 1.000 um | largest PMOS finger |
| `n_act_lo` | 0.700 um | NMOS Activ bottom (ring_w/2 + ring_gate) |
| `n_act_hi` | 1.700 um | top of the widest NMOS finger |
| `n_pad_cont_lo` | 1.840 um | NMOS gate-contact row (Cnt.e above the strip) |
| `n_poly_hi` | 2.070 um | top of NMOS gates |
| `ptap_top_lo` | 2.250 um | top ptap ring segment, lower edge |
| `pwell_gap` | 2.440 um | free PWell between ptap ring and NWell (>= NW.f1) |
| `nw_lo` | 4.990 um | NWell lower edge |
| `ntap_bot_lo` | 5.610 um | bottom ntap ring segment, lower edge (NWell + NW.e1) |
| `p_poly_lo` | 6.090 um | bottom of PMOS gates |
| `p_pad_cont_lo` | 6.160 um | PMOS gate-contact row |
| `p_act_lo` | 6.460 um | bottom of the widest PMOS finger |
| `p_act_hi` | 7.460 um | PMOS Activ top (height - ring_w/2 - ring_gate) |
| `nw_overhang` | 0.770 um | NWell beyond the ntap ring centre (cell edges, top) |
| `tgo_overhang` | 0.270 um | ThickGateOx beyond the outer ring edge (TGO.a) |
| `stub_split` | 9 | NMOS Metal1 stubs reach tracks up to this one, PMOS stubs the tracks above |
| `tap_pad` | 0.300 um | Metal1 pad on a bare ring corner (M1.d area) |
| `seg_pad` | (0.21, 0.43) | Metal1 pad (w, h) along a bare ring segment: as wide as a stub (V1.a + 2 x V1.c), M1.d area, set between terminal columns |
| `tap_reach` | 5.700 um | largest ring distance to a ring contact (LU.d - margin) |
| `edge_m1` | 0.090 um | Metal1 keep-out from a cell's side (M1.b / 2) |
| `edge_m2` | 0.105 um | Metal2 keep-out from a cell's side (M2.b / 2) |
| `sd_end` | 0.340 um | contacted end diffusion (Cnt.f + Cnt.a + Cnt.c) |
| `sd_contacted` | 0.380 um | gate-to-gate over a contacted diffusion |
| `sd_plain` | 0.250 um | gate-to-gate over an uncontacted diffusion (Gat.b1) |
| `clock_rails` | EVAL 1 (y = 0.38..0.58 um), DISCHG 2 (y = 0.86..1.06 um), CX 13 (y = 6.14..6.34 um), VPC 14-15 (y = 6.62..7.30 um) | Metal2 tracks (lowest, highest) of each power-clock rail; a rail spans them as one wire, edge to edge |
| `feed_tracks` | VSS 3 (y = 1.44 um), VNW 16 (y = 7.68 um) | tracks of a feedthrough's VSS and VNW bars: the free track nearest each rail, so no via or Metal3 of it lies on the row edge |
| `pin_min_len` | 0.960 um | shortest signal pin on its Metal2 track |
<!-- END GENERATED -->

