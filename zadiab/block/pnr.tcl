# Place and route a netlist of zadiab cells with OpenROAD.
# Inputs from the environment: TECH_LEF, ZADIAB_LEF, LIBERTY (optional,
# space separated), NETLIST, TOP, PLAN_TCL (written by zadiab.block.pnr:
# die, core, rows and their phases, end-caps, feedthrough columns, straps),
# OUT_DEF, FILLERS, SEED (of every step with a random element: the same
# netlist gives the same DEF).
#
# Flow: floorplan on the zadiab SITE; the plan (fixed end-caps and
# feedthroughs, one fence region per phase, the supplies and every
# phase's clocks as special nets on Metal4 straps with block pins);
# signal pins on the left and right edges; global placement inside the
# phase regions, detailed placement, fill; global and detailed routing of
# the signal nets on Metal3..Metal5 (the special nets are not routed).
proc stamp {what} {
    puts "ZADIAB_STEP $what [clock milliseconds]"
}
stamp start
grt::set_seed $::env(SEED)
read_lef $::env(TECH_LEF)
read_lef $::env(ZADIAB_LEF)
if {[info exists ::env(LIBERTY)]} {
    foreach lib $::env(LIBERTY) { read_liberty $lib }
}
read_verilog $::env(NETLIST)
link_design $::env(TOP)
source $::env(PLAN_TCL)
initialize_floorplan -site zadiab_hv -die_area $die_area \
    -core_area $core_area
zadiab_tracks
zadiab_plan
stamp floorplan
# (no seed here: place_pins is deterministic, its -random_seed obsolete
# and skips the pins)
place_pins -hor_layers Metal3 -ver_layers Metal4 \
    -exclude top:* -exclude bottom:*
# RePlAce can diverge on a phase region that holds one or two cells: the
# detailed placer then legalises from the regions' corners instead
if {[catch {global_placement -density $density} err]} {
    puts "zadiab: global placement failed ($err); placing from the regions"
    zadiab_place_in_regions
}
detailed_placement
check_placement
filler_placement $::env(FILLERS)
zadiab_connect_rows
check_placement
stamp placement
# Metal2 is the cells' own layer: every row is crossed by its clock rails,
# so block wires run on Metal3..Metal5 and reach the pins through Via2
set_routing_layers -signal Metal3-Metal5
global_route
stamp global_route
if {[info exists ::env(SAVE_ODB)]} { write_db $::env(SAVE_ODB) }
set iters [expr {[info exists ::env(DROUTE_ITERS)] ? $::env(DROUTE_ITERS) : 20}]
# detailed_route is deterministic on one thread: its -or_seed would turn
# on a shuffled net order, so it is left unset
detailed_route -output_drc drc.rpt -droute_end_iter $iters -verbose 1
stamp detailed_route
write_def $::env(OUT_DEF)
puts "PNR_OK"
exit
