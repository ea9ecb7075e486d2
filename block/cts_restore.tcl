# the CLK to output arcs again, for the timing that follows
source [file join [file dirname [info script]] ratioed_cells.tcl]
hr_ratioed_clock_arcs unset_disable_timing
