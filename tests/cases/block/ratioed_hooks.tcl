# the flow hooks of the ratioed cells, run on the routed block
read_db build/block/6_final.odb
foreach lib [glob build/lib/*.lib] { read_liberty $lib }
read_liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

source block/keep_ratioed.tcl
set kept {}
foreach net [get_nets *] {
  if {[[sta::sta_to_db_net $net] isDoNotTouch]} { lappend kept [get_full_name $net] }
}
foreach name [lsort $kept] { puts "kept $name" }

source block/cts_stop.tcl
puts "stopped"
report_disabled_edges
source block/cts_restore.tcl
puts "restored"
report_disabled_edges
