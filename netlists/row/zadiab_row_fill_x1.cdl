* zadiab_row_fill_x1 -- row fill, 1 site(s): no devices.  Carries what
* every cell of a row carries, so that a row with empty sites stays
* continuous: the closed ptap and ntap rings, NWell and ThickGateOx, the
* VSS and VNW rails and the four power-clock rails of the row's phase.
.SUBCKT zadiab_row_fill_x1 VPC DISCHG EVAL CX VSS VNW
*.PININFO VPC:I DISCHG:I EVAL:I CX:I VSS:B VNW:B
.ENDS
