# Stands in for CTS.  The resonant sine reaches every flop over one dont_touch net; there is no tree
# to build, and clock_tree_synthesis aborts on a dont_touch clock net (ODB-0372).  Write what the
# CTS step would write and stop this stage here.
puts "ivrclk: no CTS on the sine net $::env(BLOCK_CLOCK_NET); passing the placed design through"
orfs_write_db $::env(RESULTS_DIR)/4_1_cts.odb
orfs_write_sdc $::env(RESULTS_DIR)/4_cts.sdc
exit
