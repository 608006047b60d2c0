* zadiab_row_tie_x1 -- dual-rail constant as an adiabatic signal of its
* row's phase: Y = 1 (rises and falls with VPC), Y_N = 0 (held at VSS).
* A logic 0 is the same cell read the other way round (Y_N as true rail).
* The CSSAL stage of the library (Lavanya & Karpagam, sec. 4.4) with its
* input cells' gates on clocks instead of data: the complement-side input
* cell is on whenever the stage evaluates, the true-side one never is.
.SUBCKT zadiab_row_tie_x1 Y Y_N VPC DISCHG EVAL CX VSS VNW
* CX: the phase's Cx control, gate of MCX: a short pulse at the start of the
* wait quarter, while Dischg is high (zadiab/char/clocks.py).
*.PININFO Y:O Y_N:O VPC:I DISCHG:I EVAL:I CX:I VSS:B VNW:B
* MP1: supply switch from the power clock, gate Dischg
MP1 P DISCHG VPC VNW sg13_hv_pmos role=supply
* MP2: charges Y from Vpc when Y_N is low; recovers Y's charge to Vpc
MP2 Y Y_N P VNW sg13_hv_pmos role=recovery
* MP3: charges Y_N from Vpc when Y is low (never, in this cell)
MP3 Y_N Y P VNW sg13_hv_pmos role=recovery
* MN1: cross-coupled NMOS latch, holds Y low while Y_N is high
MN1 Y Y_N VSS VSS sg13_hv_nmos role=latch
* MN2: cross-coupled NMOS latch, holds Y_N low while Y is high
MN2 Y_N Y VSS VSS sg13_hv_nmos role=latch
* MN3: input cell of the true half, gate Dischg: off while evaluating, so Y
* is never pulled low (the twin of MN4, for the mirror image)
MN3 Y DISCHG E VSS sg13_hv_nmos role=input
* MN4: input cell of the complement half, gate Eval: pulls Y_N low in every
* evaluation, so Y rises with VPC
MN4 Y_N EVAL E VSS sg13_hv_nmos role=input
* MN5: Eval switch, joins the input cells to VSS during evaluation
MN5 E EVAL VSS VSS sg13_hv_nmos role=eval
* MN6: Dischg pull-down of Y
MN6 Y DISCHG VSS VSS sg13_hv_nmos role=dischg
* MN7: Dischg pull-down of Y_N
MN7 Y_N DISCHG VSS VSS sg13_hv_nmos role=dischg
* Cx: equalises Y and Y_N while Dischg is high
MCX Y CX Y_N VSS sg13_hv_nmos role=cx
.ENDS
