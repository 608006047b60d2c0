* zadiab_row_endcap_x1 -- ring end-cap, one site: no devices.  Placed at both
* ends of every row: the ring ladder of the row ends in a solid tap column
* (ptap below, ntap in NWell above), with the rails, NWell and ThickGateOx
* margins of the row's end inside the block.
.SUBCKT zadiab_row_endcap_x1 VPC DISCHG EVAL CX VSS VNW
*.PININFO VPC:I DISCHG:I EVAL:I CX:I VSS:B VNW:B
.ENDS
