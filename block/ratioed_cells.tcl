# Instances of the ratioed cells, for the flow hooks of any design. block/hr_cells.mk exports
# HR_RATIOED_MASTERS, every ratioed cell of the library, and HR_RATIOED_CELLS, those that the design
# lists; an instance of a ratioed cell that the design did not list stops the flow.
proc hr_ratioed_instances {} {
  foreach name {HR_RATIOED_MASTERS HR_RATIOED_CELLS} {
    if {![info exists ::env($name)]} {
      error "$name is not set: include block/hr_cells.mk in the design's config.mk"
    }
  }
  if {[llength $::env(HR_RATIOED_MASTERS)] == 0} {
    error "HR_RATIOED_MASTERS is empty: the ratioed Liberty of hr_cells holds no cell"
  }
  foreach master $::env(HR_RATIOED_CELLS) {
    if {[lsearch -exact $::env(HR_RATIOED_MASTERS) $master] < 0} {
      error "HR_RATIOED_CELLS names $master, which is not a ratioed cell of hr_cells"
    }
  }
  set instances {}
  foreach master $::env(HR_RATIOED_MASTERS) {
    set found [get_cells -quiet -hierarchical -filter "ref_name == $master" *]
    if {[lsearch -exact $::env(HR_RATIOED_CELLS) $master] < 0} {
      if {[llength $found] > 0} {
        error "the design holds [llength $found] instances of $master, which HR_RATIOED_CELLS does not list"
      }
      continue
    }
    if {[get_lib_cells -quiet */$master] eq ""} {
      error "HR_RATIOED_CELLS names $master, which no loaded Liberty holds"
    }
    foreach cell $found {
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
