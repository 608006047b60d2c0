# Place and route a netlist of zadiab cells with OpenROAD.  Inputs from the
# environment: TECH_LEF, ZADIAB_LEF, NETLIST, TOP, DIE_W, DIE_H, CORE_MARGIN
# (um), OUT_DEF.  Rows of the zadiab SITE, a power grid (Metal1 rails
# followed, vertical Metal4 straps) joining every row's VSS and VNW, pins on the
# boundary, global and detailed routing on Metal2..Metal5.
read_lef $::env(TECH_LEF)
read_lef $::env(ZADIAB_LEF)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
set W $::env(DIE_W)
set H $::env(DIE_H)
set M $::env(CORE_MARGIN)
initialize_floorplan -site zadiab_hv -die_area [list 0 0 $W $H] \
    -core_area [list $M $M [expr {$W - $M}] [expr {$H - $M}]]
make_tracks
# the power grid: our rails are Metal1 at the row edges (VSS, VNW)
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
add_global_connection -net VNW -pin_pattern {^VNW$} -power
global_connect
set_voltage_domain -name CORE -power VNW -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins {Metal4}
add_pdn_stripe -grid grid -layer Metal1 -width 0.3 -followpins
add_pdn_stripe -grid grid -layer Metal4 -width 1.0 -pitch 12.0 -offset 3.0
add_pdn_connect -grid grid -layers {Metal1 Metal4}
pdngen
# block pins on Metal3/Metal4, clear of the cells' Metal2
place_pins -hor_layers Metal3 -ver_layers Metal4
global_placement -skip_initial_place -density 0.55
detailed_placement
check_placement
set_routing_layers -signal Metal2-Metal5
global_route
detailed_route -output_drc drc.rpt -droute_end_iter 12 -verbose 0
write_def $::env(OUT_DEF)
puts "PNR_OK"
exit
