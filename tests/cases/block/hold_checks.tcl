# The worst hold check into each sampler on each D edge, as report_checks JSON, for the hand sum of
# tests/cli/test_block_sta.py. It reads the files that block/sta.tcl reads at the corner SIGNOFF_CORNER
# and writes HOLD_OUT/N_EDGE.json for the Nth pin of HOLD_PINS.

set corner $::env(SIGNOFF_CORNER)
read_db build/block/6_final.odb
read_liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_$corner.lib
read_liberty build/lib/hr_cells_$corner.lib
read_liberty build/lib/hr_cells_ratioed_$corner.lib
read_sdc block/hr_block.sdc
set_propagated_clock [all_clocks]
read_spef build/block/6_final.spef

set n 0
foreach d $::env(HOLD_PINS) {
  incr n
  foreach edge {rise fall} {
    sta::redirect_file_begin $::env(HOLD_OUT)/${n}_$edge.json
    report_checks -path_delay min -${edge}_to [get_pins $d] -format json -fields {slew cap}
    sta::redirect_file_end
  }
}
