* zadiab_2n2n2p_invbuf_x1 -- 2N-2N2P buffer/inverter (Lavanya & Karpagam,
* sec. 4.2 and Fig. 5; the four-phase operation of the paper evaluating
* 2N-2N2P as a DPA countermeasure, sec. 2.1).
*   Y = A (buffer), Y_N = not A (inverter); dual-rail in, dual-rail out.
* Timing: VPC is the only supply.  Evaluate (VPC rising): the input network
* pulls one output low, the cross-coupled PMOS charge the other from VPC;
* hold (VPC high): the cross-coupled NMOS keep the low output at VSS while
* the inputs fall; recovery (VPC falling): the high output returns its
* charge through its PMOS; wait (VPC low).
* DISCHG, EVAL and CX: rails of the row that pass through (unused here).
.SUBCKT zadiab_2n2n2p_invbuf_x1 A A_N Y Y_N VPC DISCHG EVAL CX VSS VNW
*.PININFO A:I A_N:I Y:O Y_N:O VPC:I DISCHG:I EVAL:I CX:I VSS:B VNW:B
* MP1: cross-coupled PMOS ("2P"), charges and recovers Y
MP1 Y Y_N VPC VNW sg13_hv_pmos role=recovery
* MP2: cross-coupled PMOS ("2P"), charges and recovers Y_N
MP2 Y_N Y VPC VNW sg13_hv_pmos role=recovery
* MN3: cross-coupled NMOS ("2N" latch), holds Y low while Y_N is high
MN3 Y Y_N VSS VSS sg13_hv_nmos role=latch
* MN4: cross-coupled NMOS ("2N" latch), holds Y_N low while Y is high
MN4 Y_N Y VSS VSS sg13_hv_nmos role=latch
* MN1: pull-down network of Y ("2N" logic): Y low when A_N is high
MN1 Y A_N VSS VSS sg13_hv_nmos role=input
* MN2: pull-down network of Y_N ("2N" logic): Y_N low when A is high
MN2 Y_N A VSS VSS sg13_hv_nmos role=input
.ENDS
