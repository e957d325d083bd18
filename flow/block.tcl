# Block flow for rows with ed cells
#
# Places and routes one block in the current folder with OpenROAD, following doc/template.rst, and
# prints a line for each check. flow/run.sh starts it, and flow/judge.sh judges those lines. It reads:
#   ED_ROOT      the project's root
#   ED_BLOCK     the block's folder, which holds config.tcl and, by the folder's name, NAME.v and NAME.sdc
#   ED_LEF_DIR   the ed cells' LEF and ed_site.lef
#   ED_LIB       the ed cells' Liberty at the typical corner
#   ED_FLOW_DIR  this folder, or a copy of it
#   PDK_ROOT     the kit

set root $::env(ED_ROOT)
set flow $::env(ED_FLOW_DIR)
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
source $flow/power.tcl
source $flow/checks.tcl
source $::env(ED_BLOCK)/config.tcl
set block_name [file tail $::env(ED_BLOCK)]

# Prints how long the step before took
set step_start [clock milliseconds]
proc ed_step_done {name} {
    global step_start
    set now [clock milliseconds]
    puts [format "step: %s: %.1f s" $name [expr {($now - $step_start) / 1000.0}]]
    set step_start $now
}

# Stops the flow with a message that says what is missing
proc ed_stop {message} {
    puts "flow: FAIL: $message"
    exit 1
}

# Find the ed cells of the netlist, and stop where the site's or a cell's LEF is missing
set netlist $::env(ED_BLOCK)/$block_name.v
if {![file exists $netlist]} { ed_stop "the netlist $netlist is missing" }
set file [open $netlist]
set block_cells [ed_netlist_cells [read $file]]
close $file
set site_lef $::env(ED_LEF_DIR)/ed_site.lef
if {![file exists $site_lef]} { ed_stop "the site ed_site has no LEF: $site_lef is missing" }
foreach cell $block_cells {
    if {![file exists $::env(ED_LEF_DIR)/$cell.lef]} { ed_stop "the cell $cell has no LEF: $::env(ED_LEF_DIR)/$cell.lef is missing" }
}

# Read the kit, the ed cells and the netlist
read_lef $kit/lef/sg13g2_tech.lef
read_lef $kit/lef/sg13g2_stdcell.lef
read_lef $site_lef
set sites 0
foreach lib [[ord::get_db] getLibs] {
    if {[$lib findSite ed_site] ne "NULL"} { incr sites }
}
if {$sites == 0} { ed_stop "$site_lef defines no site ed_site" }
foreach cell $block_cells { read_lef $::env(ED_LEF_DIR)/$cell.lef }

# Read the ed Liberty first, since OpenSTA measures the block's ports at the thresholds of the first
# Liberty, and the phase clocks' edges and slews are those of the ed cells
read_liberty $::env(ED_LIB)
read_liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_verilog $netlist
link_design $block_name
read_sdc $::env(ED_BLOCK)/$block_name.sdc
ed_check_phase_nets
source $::env(FLOW_HOME)/platforms/ihp-sg13g2/setRC.tcl
ed_step_done read

# Make the kit's rows and the ed rows over them, with tracks at the technology LEF's pitches
initialize_floorplan -die_area $block_die -core_area $block_core -site CoreSite -additional_sites ed_site
make_tracks
place_pins -hor_layers Metal3 -ver_layers Metal2

# Build the power grid, and keep cells out from under its via stacks
set template $root/cells/template.toml
set dbu [[ord::get_db_block] getDefUnits]
set site [expr {round([ed_template_number $template site_width] * $dbu)}]
ed_power_grid [ed_template_number $template rail_width] $strap_width $strap_pitch $strap_offset
foreach band [ed_keep_out_bands $site] {
    lassign $band x0 x1
    puts [format "keep-out band: x = %.2f to %.2f um" [expr {double($x0) / $dbu}] [expr {double($x1) / $dbu}]]
}
ed_step_done floorplan

# Place, then lift the bands and fill every row with the kit's fillers, which have no Metal2
global_placement -density $block_density
detailed_placement
check_placement -verbose
foreach blockage [[ord::get_db_block] getBlockages] { odb::dbBlockage_destroy $blockage }
filler_placement $block_fillers
global_connect
check_placement -verbose
ed_step_done place
ed_check_fill
ed_check_grid_vias
ed_step_done placement_checks

# Route, keeping the phase nets free of buffers: no step here inserts any
set_routing_layers -signal Metal2-Metal5
global_route -verbose
estimate_parasitics -global_routing
ed_check_clock_nets
ed_check_timing
ed_step_done global_route
detailed_route -output_drc routing.rpt -verbose 1
ed_step_done detailed_route
ed_check_routing routing.rpt
ed_check_access
ed_step_done checks

# Write the routed block
write_db $block_name.odb
write_def $block_name.def
puts "flow: $block_name written"
