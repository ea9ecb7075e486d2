# A ratioed output is read by the sampler's D input alone, whose band the cells are sized against,
# so no buffer may go on it.
source [file join [file dirname [info script]] ratioed_cells.tcl]
set kept 0
foreach cell [hr_ratioed_instances] {
  foreach output [get_pins -of_objects $cell -filter "direction == output"] {
    set_dont_touch [get_nets -of_objects $output]
    incr kept
  }
}
puts "keep_ratioed: $kept ratioed output nets are dont_touch"
