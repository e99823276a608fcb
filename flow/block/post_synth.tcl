# After synthesis (here: the hand netlist read as is).  The flags set here live in the .odb for
# every later stage.
#
# Power first: the platform pdn.tcl skips dont_touch instances when it connects supplies
# (ODB-0383), so VDD/VSS are connected before anything is marked.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# The sine net: no buffer, inverter or resizing on it, ever.
set_dont_touch [get_nets $::env(BLOCK_CLOCK_NET)]

# Our delay cells: remove_buffers in global placement deletes them unless dont_touch.
# The flops stay touchable: repair_design fails on dont_touch flops (RSZ-3006).
set delay_cells {}
foreach ref $::env(BLOCK_DELAY_CELLS) {
  lappend delay_cells {*}[get_cells -quiet -filter "ref_name == $ref" *]
}
if { [llength $delay_cells] > 0 } {
  set_dont_touch $delay_cells
}
puts "ivrclk: dont_touch on net $::env(BLOCK_CLOCK_NET) and [llength $delay_cells] delay cells"
