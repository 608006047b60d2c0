* zadiab_syalvpc_invbuf_x1 -- damaged copy (tests/test_styles.py): the
* first reading of SyAL, kept as it was but for its name.  Its BR pair is
* two PMOS gated by VPC between Y and Y_N; while VPC is low, both outputs
* are at or below |Vtp| (the residue of the recovery, and 0), so neither
* PMOS has the gate overdrive to conduct: the cell is electrically ECRL,
* and its NED must fail the comparison with ECRL's.
.SUBCKT zadiab_syalvpc_invbuf_x1 A A_N Y Y_N VPC DISCHG EVAL CX VSS VNW
*.PININFO A:I A_N:I Y:O Y_N:O VPC:I DISCHG:I EVAL:I CX:I VSS:B VNW:B
* MP1/MP2: cross-coupled PMOS of the ECRL stage, charge and recover Y, Y_N
MP1 Y Y_N VPC VNW sg13_hv_pmos role=recovery
MP2 Y_N Y VPC VNW sg13_hv_pmos role=recovery
* MN1: pull-down of Y (gate A_N); MN2: pull-down of Y_N (gate A)
MN1 Y A_N VSS VSS sg13_hv_nmos role=input
MN2 Y_N A VSS VSS sg13_hv_nmos role=input
* BR1/BR2: the BR transistors, Y and Y_N bridged while VPC is low
MBR1 Y VPC BR VNW sg13_hv_pmos role=bridge
MBR2 Y_N VPC BR VNW sg13_hv_pmos role=bridge
.ENDS
