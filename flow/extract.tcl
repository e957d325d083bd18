# Block extraction for the phase benches
#
# Magic reads the block's DEF over the kit's and the ed cells' GDS, which is the geometry of the
# streamed GDS with the DEF's net names kept as labels. The block is flattened and extracted with
# its capacitance above 0.1 fF, and with the resistance of the nets that the block's config.tcl lists in
# resistance_nets, or of every net where it lists none. It reads:
#   ED_BLOCK         the block's folder
#   ED_EXTRACT_DEF   the routed block's DEF
#   ED_EXTRACT_GDS   the GDS files of the cells, separated by spaces
#   ED_EXTRACT_TECH  the kit's technology LEF
#   ED_EXTRACT_OUT   the SPICE file to write, in the current folder

crashbackups stop
drc off
if {[catch {
    set def $::env(ED_EXTRACT_DEF)
    set name [file rootname [file tail $def]]
    source $::env(ED_BLOCK)/config.tcl

    # Read the cells as they are, then the block
    gds readonly true
    foreach file $::env(ED_EXTRACT_GDS) { gds read $file }
    lef read $::env(ED_EXTRACT_TECH)
    def read $def -labels
    if {[cellname list exists $name] eq 0} { error "the DEF holds no cell $name" }

    # Flatten it, so that every device lands on its own tap of the nets' resistor trees
    load $name
    flatten ${name}_flat
    load ${name}_flat
    select top cell

    # Extract with coupling capacitance, and with resistance where the block asks for it
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    if {[info exists resistance_nets]} {
        foreach net $resistance_nets { extresist include $net }
    }
    extresist all
    ext2spice lvs
    ext2spice extresist on
    # Leave out coupling capacitors under 0.1 fF. They hold some 2% of a phase line's capacitance,
    # and keeping them makes a transient of ed_pipe16 some 15 times slower.
    ext2spice cthresh 0.1
    ext2spice -o $::env(ED_EXTRACT_OUT)
} problem]} {
    puts "extract: FAIL: $problem"
    quit -noprompt
}
puts "extract: wrote $::env(ED_EXTRACT_OUT)"
quit -noprompt
