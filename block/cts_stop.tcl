# The clock reaches the ratioed outputs through the CLK to output arcs, and CTS would take those
# nets for clock nets. Cut the arcs while the tree is built.
source [file join [file dirname [info script]] ratioed_cells.tcl]
hr_ratioed_clock_arcs set_disable_timing
