* zadiab_cssal_maj3_x1 -- CSSAL MAJ3 (carry) (Lavanya & Karpagam, sec. 4.4 and 6;
* Choi et al.'s charge-sharing symmetric adiabatic logic).
*   Y = majority(A, B, C), the full adder's carry
* The CSSAL stage: supply switch MP1 (gate Dischg) from the power clock Vpc,
* cross-coupled PMOS MP2/MP3 that charge and recover the outputs, the
* cross-coupled NMOS latch MN1/MN2 that holds them, Dischg pull-downs on both
* outputs and on every internal node of the input network, the equalising
* transistor Cx, and the Eval switch MN5 at the foot of the input network.
* Y_N is pulled low when the function is 1 (Y rises), Y when it is 0.
.SUBCKT zadiab_cssal_maj3_x1 A A_N B B_N C C_N Y Y_N VPC DISCHG EVAL CX VSS VNW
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
* Input network: the mirror-adder carry, which is its own dual, so the two
* halves are complement twins: Y_N falls through A-B in series or C and then
* A or B; Y through the same network on the complement inputs.
MN10 Y_N A K1 VSS sg13_hv_nmos role=input
MN11 Y A_N K1_N VSS sg13_hv_nmos role=input
MN12 K1 B E VSS sg13_hv_nmos role=input
MN13 K1_N B_N E VSS sg13_hv_nmos role=input
MN14 Y_N C K2 VSS sg13_hv_nmos role=input
MN15 Y C_N K2_N VSS sg13_hv_nmos role=input
MN16 K2 A E VSS sg13_hv_nmos role=input
MN17 K2_N A_N E VSS sg13_hv_nmos role=input
MN18 K2 B E VSS sg13_hv_nmos role=input
MN19 K2_N B_N E VSS sg13_hv_nmos role=input
* MN20-MN23: Dischg pull-downs of the internal nodes
MN20 K1 DISCHG VSS VSS sg13_hv_nmos role=ndischg
MN21 K1_N DISCHG VSS VSS sg13_hv_nmos role=ndischg
MN22 K2 DISCHG VSS VSS sg13_hv_nmos role=ndischg
MN23 K2_N DISCHG VSS VSS sg13_hv_nmos role=ndischg
* Balancing (docs/library.md): each node of the network gets a twin with its
* join to an output swapped and no way to the foot E (KB1: Y through A;
* KB1_N: Y_N through A_N; KB2: Y through C; KB2_N: Y_N through C_N), so that
* exactly one node of {K1, K1_N, KB1, KB1_N} and one of {K2, K2_N, KB2,
* KB2_N} are joined to the high output in every input pattern.
MN24 Y A KB1 VSS sg13_hv_nmos role=balance
MN25 Y_N A_N KB1_N VSS sg13_hv_nmos role=balance
MN26 Y C KB2 VSS sg13_hv_nmos role=balance
MN27 Y_N C_N KB2_N VSS sg13_hv_nmos role=balance
* MN28..MN31: Dischg pull-downs of the balancing nodes
MN28 KB1 DISCHG VSS VSS sg13_hv_nmos role=ndischg
MN29 KB1_N DISCHG VSS VSS sg13_hv_nmos role=ndischg
MN30 KB2 DISCHG VSS VSS sg13_hv_nmos role=ndischg
MN31 KB2_N DISCHG VSS VSS sg13_hv_nmos role=ndischg
* Dummies (off: gate on VSS, source on the dead end Z): each balancing node gets
* the terminals its original has towards the foot (K1: MN12; K2: MN16, MN18)
MN32 KB1 VSS Z VSS sg13_hv_nmos role=dummy
MN33 KB1_N VSS Z VSS sg13_hv_nmos role=dummy
MN34 KB2 VSS Z VSS sg13_hv_nmos role=dummy
MN35 KB2_N VSS Z VSS sg13_hv_nmos role=dummy
MN36 KB2 VSS Z VSS sg13_hv_nmos role=dummy
MN37 KB2_N VSS Z VSS sg13_hv_nmos role=dummy
.ENDS
