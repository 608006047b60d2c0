# The zadiab library

Every cell is a charge-sharing symmetric adiabatic logic (CSSAL) stage after
Lavanya & Karpagam ("Analysis of DPA Resistant Adiabatic Logic Style in
Low Power Adder Circuits", sec. 4.4 and 6) and Choi et al.: dual-rail
inputs and outputs, a power clock `VPC`, and the three control signals
`DISCHG`, `EVAL` and `CX` (`docs/characterisation.md` has their timing).
One stage:

| device | role (template) | what it does |
| --- | --- | --- |
| MP1 | `supply` (2 fingers) | connects the power clock to the stage once `DISCHG` has fallen |
| MP2, MP3 | `recovery` | cross-coupled PMOS: charge the high output from `VPC` and give the charge back as `VPC` ramps down |
| MN1, MN2 | `latch` | cross-coupled NMOS: hold the outputs once `EVAL` has fallen |
| MN5 | `eval` (2 fingers) | foot of the input network, on while `EVAL` is high |
| MN6, MN7 | `dischg` | empty both outputs while `DISCHG` is high |
| MCX | `cx` | joins the outputs while `CX` pulses at the start of the wait, before `DISCHG`: the two share what the recovery left on the high one, so both hold the same charge whatever the data when `DISCHG` empties them; absent in `_nocx` cells |
| MN1x | `input` | the input network between the outputs and the foot |
| MN1x/MN2x | `balance` | balancing branches: copies of a network node's joins to the outputs with Y and Y_N swapped, never reaching the foot, or (AND3) nodes that follow a network node (below) |
| MN1x/MN2x | `dummy` | off devices (gate on VSS, tied down onto the ptap ring) that stand where the original network reaches the foot, so a balancing node has its original's terminals and the halves stay mirror images (AND3: they give Y_N and two balancing nodes the terminals they lack) |
| MN1x/MN2x | `ndischg` (2 fingers) | empty every internal node of the input network (balancing nodes included) while `DISCHG` is high |

`Y_N` is pulled low when the function is 1 (so `Y` rises with `VPC`), `Y`
when it is 0.  `zadiab/functions.py` checks every netlist as switches.

## Input networks

Lavanya & Karpagam's figures of the gate structures did not survive the PDF
extraction, so the networks are ours, chosen for what CSSAL wants: the same
capacitance switched for every input pattern.

* **Fully connected networks** (SABL-style) where they exist: every internal
  node is joined to one of the two outputs for every input pattern, so no
  node keeps charge from one pattern to the next.  AND2, OR2, XOR2, AND3 and
  XOR3 use them.
* **Self-dual functions** (INV/BUF, MAJ3, XOR3) have networks whose two
  halves are net-for-net complements, so their layouts are exact mirror
  images down to the nets.  AND2, OR2, XOR2 and AND3 are not their own duals:
  their two halves hold the same devices in mirrored places (same diffusion,
  same Metal1), with different connections in Metal2/Metal3.
* MAJ3 uses the mirror-adder carry network on each half (its own dual);
  its internal nodes are emptied by `DISCHG` before each evaluation.

## Balancing: the same charge for every input pattern

A stage throws away, at every `DISCHG`, what its high output and the
internal nodes joined to it hold (a node cut off by a falling input in the
hold phase is never recovered).  It draws the same energy for every input
only if every input pattern charges the same capacitance.  The rule, checked
at switch level for every netlist by `zadiab/balance.py` (`python -m
zadiab.balance`; damaged copies fail it: AND2 without its balancing
branch, the AND3 in `tests/cases/balance/`, and the planted cases of
`tests/test_balance.py`):

* **nodes**: every input pattern joins the same number of internal-node
  terminals to the high output;
* **outputs**: Y and Y_N carry the same number of device terminals;
* **inputs**: each input and its complement drive the same number of gates;
* **dischg**: every internal node has a Dischg pull-down;
* **pulldowns**: every input pattern joins internal nodes with the same
  number of Dischg pull-downs to the high output;
* **hold**: every input pattern puts the same number of terminals of input
  devices whose gate is high (the true rail of a 1, the complement rail of
  a 0) on the high output itself.

The hold rule is about the hold phase, when the driving stage recovers its
outputs and every high input gate falls from VDD to 0.  A device with a
terminal on the held output couples the output down through its gate
overlap as its gate falls, and the recovery PMOS tops the output up from
`VPC` at full VDD: a charge drawn from the power clock that depends on how
many such devices the pattern puts there.  A device whose terminals are on
internal nodes only draws nothing: a node joined to the output through an
input device sits a threshold below it and is cut off as soon as the gate
starts to fall.  Measured on the schematic with ideal inputs (typical
corner, 10 MHz), the AND3 whose balancing branch was the network's mirror
image drew 4.85 fJ from `VPC` in the hold phase when B was 0 (A_N or A and
B_N on the high output) and 2.63 fJ when B was 1 (one device), and NED
0.054; counting the devices on the nodes joined to the output as well would
have found it balanced.  A device counts once for every terminal it has on
the output (a gate capacitor with drain and source on it counts twice).

The pulldowns rule is about the next `DISCHG` pulse: it charges the gates of
all pull-downs alike, but a pull-down whose drain still holds the last
cycle's charge takes a different gate charge.  An AND3 whose D1 and D2 (below)
were one node of their nine terminals, with one pull-down, drew 0.63 fJ from
`DISCHG` in a cycle after a pattern that charged it and 1.0 fJ after the
patterns that charge two nodes with one pull-down each: NED 0.014 (schematic,
typical corner, 10 MHz), 0.008 with D1 and D2 apart.

The means is a **balancing branch**: for a network node M that is always
joined to one output (through A to one, through A_N to the other), a node MB
with the same joins to the *other* output and no way to the foot E is
charged exactly when M is not.  The devices of the original that reach the
foot become **dummies** in the branch (off: gate on VSS), so MB has M's
terminals and the complement half of the cell is the network's mirror
image with Y and Y_N swapped (`mirror=` in the CDL names the device each one
faces across the axis).  Per function:

| function | internal nodes | charged in every pattern | balancing |
| --- | --- | --- | --- |
| INV/BUF | none | nothing | self-dual: nothing to balance |
| AND2 | M (Y_N through A, Y through A_N; E through B) | one of M, MB | MB: Y through A, Y_N through A_N; dummies for M's B device and Y's B_N device |
| OR2 | M (as AND2, E through B_N) | one of M, MB | MB as AND2; dummies for M's B_N device and Y_N's B device |
| AND3 | M1 (as AND2's M), M2 (M1 through B, Y through B_N; E through C) | two of M1, M2, D1, D2, D3: nine terminals and two pull-downs (D1 and D2 when A is 0 or all are 1, M1 and D3 when A is 1 and B 0, M1 and M2 when A and B are 1 and C 0) | D1: Y through A, Y_N through A_N; D2: D1 through C and through C_N; D3: M1 through B_N, tied to E through B; dummies give Y_N two terminals, D2 and D3 one each.  The network's mirror image (D2 on Y_N through B_N, as AND2's MB) meets the nodes rule but not the hold rule: only the A and A_N devices may reach the high output.  Schematic NED with ideal inputs 0.054 -> 0.008 (typical, 10 MHz) |
| XOR2 | S1, S2 | one (S1 or S2: the one not joined to the foot is on the high output) | fully connected and balanced as drawn |
| XOR3 | S1, S2, R, R_N | two | fully connected and balanced as drawn |
| MAJ3 | K1, K1_N, K2, K2_N | one of {K1, K1_N, KB1, KB1_N} and one of {K2, K2_N, KB2, KB2_N} | each node gets a twin with its output swapped (KB1: Y through A; KB2: Y through C, and complements), and dummies for the twin's missing foot terminals |

The balancing costs area (AND2 12.96 -> 19.20 um wide, AND3 30.24 um,
MAJ3 23.04 -> 39.84 um) and energy (more charge is thrown away every cycle, the same in every
pattern): `reports/security.md` has the figures, `reports/cells.md` the
sizes.

## Balancing the layout: what the clocks see

A balanced netlist is not enough after extraction: every coupling
capacitance between a node that moves with the data and a node that moves
with a clock is paid for by that clock, whenever the data make it move.
What dominated on the extracted cells (`make security`, by removing one
group of couplings at a time from the extraction):

* **inputs beside the clock rails.**  An input falls in the cell's hold
  phase, while VPC is flat at VDD and EVAL ramps down, and rises in its
  wait, while CX and DISCHG pulse.  In AND2, A_N ran 10 um along the VPC
  rail (2.4 fF): VPC paid 25 fJ more in every cycle with A = 0 (NED 0.25;
  0.02 with the input-to-clock couplings removed).  Inputs are therefore
  kept off the Metal2 tracks beside the rails (*quiet tracks*,
  `docs/architecture.md`; QA rule `track.quiet`).
* **nets without a mirror image.**  An input falling beside the high output
  or a charged internal node costs VPC that coupling times VDD^2, so a net
  must couple to Y what its twin couples to Y_N.  The router draws every
  net that has a twin (A_N for A, MB for M, or itself) as its twin's mirror
  image where the cell lets it (`docs/architecture.md`, Symmetry);
  `reports/cells.md` names, per cell, the nets it could not.
* **twins the placement did not pair.**  XOR2 x1's internal nodes S1
  and S2 stand in for each other (one conducts when B = 1, the other when
  B = 0) but were not mirror twins (S1 7.67 fF in all, S2 4.34 fF; S1's
  diffusion unshared where S2's was shared).  The placer now pairs devices
  so that every net has one twin where the netlist allows it
  (`docs/architecture.md`, Symmetry): S1 and S2 become mirror images,
  diffusion included (2.33 and 2.32 fF), and XOR2 x1's NED falls from
  0.179 to 0.111 (0.028 with crossing units, below).
* **the axis crossings of Y and Y_N.**  They are the one part of a pair
  that cannot be a mirror image, and what lies beside one and not the
  other is paid for by the data: in XOR2 x1, Y couples 1.19 fF to the foot
  E and Y_N 0.11 fF; in OR2, Y's crossing ran 10 um beside the DISCHG rail
  (3.57 against 2.05 fF).  A crossing unit draws the pair's two crossings
  as one twist centred on the axis, the rest mirrored, pins included
  (`docs/architecture.md`, Symmetry): XOR2 x1's Y and Y_N then see every
  other net alike within 0.16 fF and its NED falls to 0.028, INV x1's and
  BUF x1's from 0.026 to 0.010 (Y/Y_N within 0.08 fF, 0.38 before), INV
  nocx x1's from 0.062 to 0.049.  The CSSAL and row cells try units
  first; AND2 x1, AND3 and INV nocx x2 measured worse with them, and MAJ3
  does not route with them (`templates/routing.toml`).  Keeping free
  crossings off the quiet tracks took OR2 from NED 0.128 to 0.036 but
  INV x2 from 0.006 to 0.028: a per-cell choice, made by measurement.
* what remains: nets whose mirror partners are dummies (B and B_N of AND2,
  C and C_N of AND3) have no twin and are routed freely; crossings that
  still pass the foot E unequally; and couplings the netlist makes (a gate
  over a drain on Y whose mirror device drains elsewhere).  One mirror
  pairs each net with one twin only, and two kinds of data twins are left
  out by it.  An input whose rails are each their own twin (AND2's,
  OR2's and AND3's A and A_N, paired with the balancing branch; XOR2 x1's
  A and A_N) sees each output alike, but its two rails see the rest of the
  cell only as alike as their separate routes happen to be: setting A and
  A_N's capacitances to their mean on AND2 x1's extraction takes its NED
  from 0.107 to 0.035 (with crossing units) and OR2's from 0.050 to 0.021.
  And MAJ3's balancing nodes KB1/KB2 stand in for K1/K2 but are drawn as
  twins of KB1_N/KB2_N: setting K1 and KB1 (K2 and KB2, and their
  complements) to their mean takes MAJ3 from 0.122 to 0.051, every mirror
  twin pair together only to 0.091.  The figures
  per cell are in
  `reports/security.md`; the ones above the target in
  `reports/shortfalls.md`.

## Drives

x2 cells double every finger (the template's `[drive]` list): the output
pull-down paths (input network, eval, latch, Dischg pull-downs) and the
charging path (MP1, MP2/MP3).  They exist for the cells that drive long or
heavy loads in the demonstrator: **INV/BUF** (fan-out buffers and the
pipeline-balancing buffers a multi-phase adiabatic datapath needs on every
bypassed stage), **AND2** (the generate signals of the carry-lookahead adder,
which fan out to every later carry) and **XOR2** (the propagate signals,
which fan out to both the carry and the sum logic).  OR2, AND3, MAJ3 and XOR3
drive one or two gate inputs in the adders (a carry to the next bit, a sum to
an output), which an x1 stage charges well within its evaluate phase, so an
x2 would only cost area and power-clock load.

## MUX2: the asymmetric cell

`zadiab_cssal_mux2_x1` (Y = S ? B : A) is the one cell whose inputs are not
interchangeable: a wiring or label swap of A and B changes its function, so
the checks can see one (`tests/test_lvs.py`, `tests/test_char.py`).  Its
network needs no balancing branch: each half holds two series pairs, one
selected by `S_N` (with `A_N` on Y's side, `A` on Y_N's), one by `S` (with
`B_N` / `B`).  For every input exactly one pair conducts and pulls the low
output to the foot, and exactly one internal node - the one behind the
selected device of the high output - is joined to the high output: every
pattern charges one node of three device terminals.  The four internal
nodes have their own Dischg pull-downs (`dischg` role, one finger each, in
mirrored pairs).

## The other styles: 2N-2N2P, ECRL, SyAL

Drawn by the same synthesiser into the same rows (all four clock rails pass
through; ECRL and 2N-2N2P use `VPC` only, SyAL `VPC` and `DISCHG` for its
bridge, and the rest pass unconnected), for the style comparison a DPA test
structure needs (`reports/security.md`).  They are drawn as Lavanya &
Karpagam describe them, not balanced: their data dependence is what the comparison
measures (`zadiab.balance` requires balance of CSSAL and the row cells
only).

| cell | devices | what they are |
| --- | --- | --- |
| `zadiab_ecrl_invbuf_x1` | MP1/MP2 `recovery`, MN1/MN2 `input` | ECRL (Lavanya & Karpagam sec. 4.1): cross-coupled PMOS to `VPC` and one pull-down per output; no latch |
| `zadiab_2n2n2p_invbuf_x1` | as ECRL, + MN3/MN4 `latch` | 2N-2N2P (Lavanya & Karpagam sec. 4.2): the cross-coupled NMOS ("2N") hold the low output while the inputs fall |
| `zadiab_2n2n2p_and2_x1` | 2P, 2N latch, four `input`, two `dummy` | Y_N's pull-down is A and B in series (node M), Y's is A_N and B_N in parallel.  The series half has one VSS terminal, the parallel half two, so two off dummies (MD1 beside Y_N, MD2 on a dead end opposite MN1) keep the halves mirror images; M is charged for one pattern only (A=1, B=0), the 2N-2N2P imbalance the comparison shows |
| `zadiab_2n2n2p_xor2_x1` | 2P, 2N latch, eight `input` | each output pulled low by two series pairs (A,B / A_N,B_N for Y; A,B_N / A_N,B for Y_N): the halves are the same network |
| `zadiab_syal_invbuf_x1` | ECRL + MBR1/MBR2 `bridge` (NMOS, gate `DISCHG`) | SyAL (Lavanya & Karpagam, "Analysis of DPA Resistant Adiabatic Logic Style in Low Power Adder Circuits", sec. 4.3): BR transistors that "operate when the power clock and both inverter inputs are low" and give "equal discharge paths for both on and off transistors".  The paper's figure is missing; our reading: two NMOS in series between Y and Y_N (node BR), gated by `DISCHG`, the rail of the row that is high while `VPC` and the inputs are low (unlike ECRL and 2N-2N2P, SyAL uses it).  In the wait they join the outputs: the two share the \|Vtp\| residue the recovery left on the high one, and once the new input rises both are emptied through the bridge and the one input transistor that is on, so every evaluation starts from the same state whatever the data (ECRL's high output keeps its residue into the next cycle: a repeat costs less than a toggle).  It needs only that `DISCHG` is high for a while before `VPC` passes \|Vtp\|, not where in the wait its pulse lies.  A bridge of PMOS gated by `VPC` cannot conduct between outputs at or below \|Vtp\| and leaves the cell electrically ECRL (`tests/cases/zadiab_syalvpc_invbuf_x1.cdl`).  Specification: NED at least 4 times below ECRL's on the same bench, typ 1 and 10 MHz and slow 10 MHz (`zadiab/shortfalls.py`; `tests/test_styles.py` simulates it at typ 10 MHz) |

## The S-box: the DPA test structure

The structure a DPA lab attacks is PRESENT's 4-bit S-box behind a key
addition: y = S[p xor k] from a plaintext nibble p and a key nibble k, all
three dual-rail block pins (the paper that evaluates 2N-2N2P as a DPA
countermeasure studies this S-box, sec. 3.3 and its appendix).  It
is built once in CSSAL and once in 2N-2N2P, generated from the S-box's table
by `zadiab/sbox.py` (no netlist is typed):

1. each output bit's algebraic normal form, by the Moebius transform of its
   column of the table: an XOR of monomials (ANDs of the bits of p xor k)
   and perhaps the constant 1;
2. every monomial of degree two or more built once and shared: with AND3
   where the style has it (CSSAL: one stage), else as an AND2 of the
   largest monomial already built and the bit it lacks (2N-2N2P has INV/BUF,
   AND2 and XOR2 only);
3. the outputs' XORs sharing their common pairs greedily: the pair of terms
   the most outputs hold, the earliest-ready pair first (Paar's
   cancellation-free heuristic), with XOR3 in CSSAL where an output's three
   earliest terms are its own;
4. the constant 1 and every complement for free: an output that is the
   complement of a signal is that signal's other rail.

`zadiab.pipeline` then puts each gate on the stage after its latest input
(one power-clock phase a stage) and balances every path with the style's
buffers (CSSAL: the row's `zadiab_row_buf`; 2N-2N2P: its own INV/BUF, so
that the structure is 2N-2N2P throughout).  `sbox.check` evaluates the
network for all 256 (p, k) against the table; the block flow checks the
netlist in Icarus and the routed layout after extraction
(`reports/sbox.md`).

| design | key XORs | S-box gates | buffers | stages | transistors | same cells, the paper's Table 1 (2N-2N2P / SABL / TDPL) |
| --- | --- | --- | --- | --- | --- | --- |
| `zadiab_sbox_cssal` | 4 XOR2 | 5 AND2, 3 AND3, 6 XOR2, 4 XOR3 | 19 | 6 | 650 | - (Table 1 has no AND3, XOR3 or CSSAL) |
| `zadiab_sbox_2n2n2p` | 4 XOR2 | 8 AND2, 14 XOR2 | 22 | 7 | 428 | 412 / 776 / 856 |

Transistors are every device of every cell's netlist.  Our 2N-2N2P S-box
costs 16 more than that paper's Table 1 (sec. 3.1) gives for the same cells:
the two off dummies of each of its eight AND2s, which keep the cell's halves
mirror images.  The CSSAL S-box needs a stage fewer (AND3 and XOR3) but its
cells are larger (the discharge and evaluate devices, the equalising Cx and
the balancing dummies of every CSSAL cell).

## Names

`zadiab_<style>_<function>[_nocx]_x<drive>`, style `cssal`, `2n2n2p`,
`ecrl` or `syal` (and `row` for the row cells): `invbuf` (Y = A), `and2`,
`or2`, `xor2`, `and3`, `maj3` (carry), `xor3` (sum), `mux2` (Y = S ? B : A).
The complement functions (NAND, NOR, XNOR, inverter) are the same cells read
at `Y_N`.

## Netlist format

One cell per file, `netlists/<style>/<cell>.cdl`, its `.SUBCKT` named like
the file; a `*.PININFO` line gives every port a direction (`I`, `O`, `B`);
every device is a MOS line, sizes by role from `templates/devices.toml`:

```
.SUBCKT zadiab_cssal_invbuf_x1 A A_N Y Y_N VPC DISCHG EVAL CX VSS VNW
*.PININFO A:I A_N:I Y:O Y_N:O VPC:I DISCHG:I EVAL:I CX:I VSS:B VNW:B
MN5 E EVAL VSS VSS sg13_hv_nmos role=eval
.ENDS
```

`zadiab/cdl.py` reads it; the library build (`make`) checks every netlist
and the template before it writes anything, and stops with
`zadiab: error: <file>:<line>: <what>` (exit status 1, `build/` untouched).
Refused:

* a line that is not `.SUBCKT`, `.ENDS`, `*.PININFO`, a comment, a `+`
  continuation or a device `M<name> drain gate source bulk model
  role=<role> [mirror=<device>]` (four terminals, `key=value` parameters
  after them; no sizes: they live in the template; no other elements);
* a net, port, pin or device name that is not a plain identifier (letters,
  digits, `_`): `MN5 E (EVAL VSS VSS ...` is refused, not read as a net
  `(EVAL`;
* a model other than `sg13_hv_nmos` / `sg13_hv_pmos`, a bulk other than the
  device's ring (`VSS` for NMOS, `VNW` for PMOS), a role the template lacks;
* a floating internal node: a net that is not a port and appears once,
  touches one device only, or reaches gates only (nothing charges or
  discharges it).  The dead-end diffusion of a `dummy` (an off device that
  stands in for a terminal, `Z` in `zadiab_2n2n2p_and2_x1`) is allowed;
* a port without a `*.PININFO` direction (the error gives the `*.PININFO`
  line), a `*.PININFO` pin that is not a port or is given twice, a missing
  rail pin (`VSS VNW VPC DISCHG EVAL CX`), a signal port no device uses;
* two netlists of one cell, an empty netlist folder;
* in `templates/devices.toml`, a finger narrower than the kit's minimum
  (`zadiab/rules.py` `w_min`) or wider than the row's largest finger
  (`zadiab/arch.py` `WN_MAX`, `WP_MAX`), an L below the kit's minimum
  (`l_min_n`, `l_min_p`), with the line of that role or key; in
  `templates/routing.toml`, a choice for a cell without a netlist.

The damaged copies in `tests/cases/cdl/` (one fault each) and
`tests/cases/template/` are refused by `tests/test_cdl_errors.py`.

A removed netlist changes `build/.netlists` (the Makefile rewrites it only
when the list of netlists changes), so `make` rebuilds; the build deletes
that cell's `build/gds/<cell>.gds` and `build/cdl/<cell>.cdl`, and the
library GDS and LEF, written from the cells built, no longer hold it.
`python -m zadiab.library --netlists DIR --out DIR` builds another folder.
