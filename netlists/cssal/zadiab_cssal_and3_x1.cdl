* zadiab_cssal_and3_x1 -- CSSAL AND3/NAND3 (Lavanya & Karpagam, sec. 4.4 and 6;
* Choi et al.'s charge-sharing symmetric adiabatic logic).
*   Y = A and B and C, Y_N = not (A and B and C)
* The CSSAL stage: supply switch MP1 (gate Dischg) from the power clock Vpc,
* cross-coupled PMOS MP2/MP3 that charge and recover the outputs, the
* cross-coupled NMOS latch MN1/MN2 that holds them, Dischg pull-downs on both
* outputs and on every internal node of the input network, the equalising
* transistor Cx, and the Eval switch MN5 at the foot of the input network.
* Y_N is pulled low when the function is 1 (Y rises), Y when it is 0.
.SUBCKT zadiab_cssal_and3_x1 A A_N B B_N C C_N Y Y_N VPC DISCHG EVAL CX VSS VNW
* CX: the phase's Cx control, gate of MCX: a short pulse at the start of the
* wait quarter, while Dischg is high (zadiab/char/clocks.py).
*.PININFO A:I A_N:I B:I B_N:I C:I C_N:I Y:O Y_N:O VPC:I DISCHG:I EVAL:I CX:I VSS:B VNW:B
* MP1: supply switch from the power clock, gate Dischg
MP1 P DISCHG VPC VNW sg13_hv_pmos role=supply
* MP2: charges Y from Vpc when Y_N is low; recovers Y's charge to Vpc
MP2 Y Y_N P VNW sg13_hv_pmos role=recovery
* MP3: charges Y_N from Vpc when Y is low; recovers Y_N's charge to Vpc
MP3 Y_N Y P VNW sg13_hv_pmos role=recovery
* MN1: cross-coupled NMOS latch, holds Y low while Y_N is high
MN1 Y Y_N VSS VSS sg13_hv_nmos role=latch
* MN2: cross-coupled NMOS latch, holds Y_N low while Y is high
MN2 Y_N Y VSS VSS sg13_hv_nmos role=latch
* MN5: Eval switch, joins the input network to VSS during evaluation
MN5 E EVAL VSS VSS sg13_hv_nmos role=eval
* MN6: Dischg pull-down of Y
MN6 Y DISCHG VSS VSS sg13_hv_nmos role=dischg
* MN7: Dischg pull-down of Y_N
MN7 Y_N DISCHG VSS VSS sg13_hv_nmos role=dischg
* Cx: joins Y and Y_N while Dischg empties them (gate CX): the two outputs
* are discharged together, whatever the data
MCX Y CX Y_N VSS sg13_hv_nmos role=cx
* Input network: fully connected chain: M1 follows Y_N when A is 1 and Y
* otherwise; M2 follows M1 when B is 1 and Y otherwise; E joins M2 through C
* and Y through C_N.
MN10 Y_N A M1 VSS sg13_hv_nmos role=input
MN11 Y A_N M1 VSS sg13_hv_nmos role=input
MN12 M1 B M2 VSS sg13_hv_nmos role=input
MN13 Y B_N M2 VSS sg13_hv_nmos role=input
MN14 M2 C E VSS sg13_hv_nmos role=input
MN15 Y C_N E VSS sg13_hv_nmos role=input
* MN16/MN17: Dischg pull-downs of the internal nodes M1 and M2
MN16 M1 DISCHG VSS VSS sg13_hv_nmos role=ndischg
MN17 M2 DISCHG VSS VSS sg13_hv_nmos role=ndischg
* Balancing (docs/library.md): three balancing nodes D1, D2, D3, so that in
* every input pattern two nodes are joined to the high output that hold
* nine device terminals between them and have a Dischg pull-down each: D1
* and D2 when A is 0 or all inputs are 1, M1 and D3 when A is 1 and B is
* 0, M1 and M2 when A and B are 1 and C is 0.  Only the A and A_N devices
* reach the outputs from the balancing nodes, so that in every pattern the
* held high output carries exactly one input device whose gate falls in
* the hold phase (A or A_N: the hold rule of docs/library.md).  A copy of
* the network with Y and Y_N swapped would balance the nodes too, but its
* B_N device on Y_N puts a second falling gate on the high output whenever
* B is 0.  Placement: the network keeps to the true half and D1, D2 to the
* complement half; mirror= names the device each one faces across the axis,
* chosen so that every device on Y faces one on Y_N (the outputs are routed
* as mirror images of each other): D1's A and A_N devices face M1's, the
* dummies on Y_N face the B_N and C_N devices on Y, D1-D2 faces M1-M2 and
* M2-E, and D3's two devices face each other (MN26's two fingers sit one in
* each half).
* MN18/MN19: D1 is M1 with its joins to the outputs swapped (Y through A,
* Y_N through A_N): high when A is 0 (on Y_N) or all inputs are 1 (on Y)
MN18 Y A D1 VSS sg13_hv_nmos role=balance mirror=MN10
MN19 Y_N A_N D1 VSS sg13_hv_nmos role=balance mirror=MN11
* MN24/MN25: D2 follows D1 whatever C (through C and through C_N): the
* second node charged with D1; C's and C_N's second gates
MN24 D1 C D2 VSS sg13_hv_nmos role=balance mirror=MN12
MN25 D1 C_N D2 VSS sg13_hv_nmos role=balance mirror=MN14
* MN20/MN21: D3 follows M1 through B_N (MN21): charged with M1 when A is 1
* and B is 0 (when M2 is not); MN20 ties D3 to the foot E while B is 1, so
* that it is never left floating (B's second gate)
MN20 D3 B E VSS sg13_hv_nmos role=balance
MN21 M1 B_N D3 VSS sg13_hv_nmos role=balance mirror=MN20
* MN22, MN23, MN26: Dischg pull-downs of the balancing nodes
MN22 D1 DISCHG VSS VSS sg13_hv_nmos role=ndischg mirror=MN16
MN23 D2 DISCHG VSS VSS sg13_hv_nmos role=ndischg mirror=MN17
MN26 D3 DISCHG VSS VSS sg13_hv_nmos role=ndischg
* MN27, MN28: off (gate on VSS): they give Y_N the two terminals Y has
* more, and D2 and D3 the one each lacks (both then hold M2's four)
MN27 Y_N VSS D2 VSS sg13_hv_nmos role=dummy mirror=MN13
MN28 Y_N VSS D3 VSS sg13_hv_nmos role=dummy mirror=MN15
.ENDS
