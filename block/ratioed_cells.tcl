# Instances of the ratioed cells named in HR_RATIOED_CELLS, for the flow hooks of any design
proc hr_ratioed_instances {} {
  if {![info exists ::env(HR_RATIOED_CELLS)] || [llength $::env(HR_RATIOED_CELLS)] == 0} {
    error "HR_RATIOED_CELLS is not set: list the ratioed hr_cells masters of the design"
  }
  set instances {}
  foreach master $::env(HR_RATIOED_CELLS) {
    if {[get_lib_cells -quiet */$master] eq ""} {
      error "HR_RATIOED_CELLS names $master, which no loaded Liberty holds"
    }
    foreach cell [get_cells -quiet -hierarchical -filter "ref_name == $master" *] {
      lappend instances $cell
    }
  }
  return $instances
}

# the CLK to output arcs of every ratioed instance, cut or restored
proc hr_ratioed_clock_arcs {command} {
  foreach cell [hr_ratioed_instances] {
    foreach output [get_pins -of_objects $cell -filter "direction == output"] {
      $command -from CLK -to [get_property $output lib_pin_name] $cell
    }
  }
}
