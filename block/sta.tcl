# Period margin and hold of the routed hr_block at one corner

source [file join [file dirname [info script]] sta_procs.tcl]

# corner and files
set corner [env_or SIGNOFF_CORNER ""]
if {$corner eq ""} {
  error "block sta: SIGNOFF_CORNER is not set"
}
set block_dir [env_or BLOCK_DIR build/block]
set lib_dir [env_or BLOCK_LIB_DIR build/lib]
set sdc [need_file [env_or BLOCK_SDC block/hr_block.sdc] SDC]
set odb [need_file $block_dir/6_final.odb "routed database"]
set spef [need_file $block_dir/6_final.spef SPEF]
set libs [list \
  [need_file [env_or PDK_ROOT /opt/pdk]/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_$corner.lib \
     "kit Liberty"] \
  [need_file $lib_dir/hr_cells_$corner.lib Liberty] \
  [need_file $lib_dir/hr_cells_ratioed_$corner.lib Liberty]]
set record_file [need_file $lib_dir/hr_cells_ratioed_$corner.json "50%-to-band record"]
if {[info exists ::env(SIGNOFF_DIR)]} {
  set paths_file [env_or BLOCK_PATHS $::env(SIGNOFF_DIR)/paths_$corner.csv]
} else {
  set paths_file [env_or BLOCK_PATHS $block_dir/paths_$corner.csv]
}

set channel [open $record_file]
set record [json::json2dict [read $channel]]
close $channel
if {[dict get $record corner] ne $corner} {
  error "block sta: $record_file is for corner [dict get $record corner], not $corner"
}
set index_1 [dict get $record index_1_ns]
set index_2 [dict get $record index_2_pf]
set bands [dict create]
foreach cell [dict get $record cells] {
  foreach arc [dict get $cell arcs] {
    foreach {edge key} {rise rise_50_to_vih_ns fall fall_50_to_vil_ns} {
      set table [dict get $arc $key]
      if {[llength $table] != [llength $index_1]} {
        error "block sta: $key of [dict get $cell cell] from [dict get $arc related_pin] has\
               [llength $table] rows, not [llength $index_1]"
      }
      foreach row $table {
        if {[llength $row] != [llength $index_2]} {
          error "block sta: $key of [dict get $cell cell] has a row of [llength $row] values"
        }
        foreach value $row {
          if {![string is double -strict $value]} {
            error "block sta: $key of [dict get $cell cell]: '$value' is not a number"
          }
        }
      }
      dict set bands [dict get $cell cell] [dict get $arc related_pin] $edge $table
    }
  }
}

# design
read_db $odb
foreach lib $libs {
  read_liberty $lib
}

set period_override [env_or BLOCK_PERIOD_NS ""]
if {$period_override ne ""} {
  set channel [open $sdc]
  set text [read $channel]
  close $channel
  if {[regsub -all {(?n)^set clk_period [0-9.eE+-]+$} $text "set clk_period $period_override" text] != 1} {
    error "block sta: $sdc must set clk_period on exactly one line to take BLOCK_PERIOD_NS"
  }
  set sdc [file join [file dirname $paths_file] hr_block_[pid].sdc]
  set channel [open $sdc w]
  puts $channel $text
  close $channel
  set status [catch {read_sdc $sdc} message]
  file delete $sdc
  if {$status} {
    error $message
  }
} else {
  read_sdc $sdc
}
set_propagated_clock [all_clocks]
read_spef $spef

set clocks [all_clocks]
if {[llength $clocks] != 1} {
  error "block sta: expected one clock, found [llength $clocks]"
}
set period [get_property [lindex $clocks 0] period]

# samplers: flops whose D is driven by a row cell of ours
set samplers {}
foreach flop [get_cells -filter "ref_name == sg13g2_dfrbp_1" *] {
  set d [get_pins -of_objects $flop -filter "lib_pin_name == D"]
  foreach driver [get_pins -of_objects [get_nets -of_objects $d] -filter "direction == output"] {
    set cell [get_cells -of_objects $driver]
    if {[string match hr_* [get_property $cell ref_name]]} {
      lappend samplers [list [get_full_name $d] [get_full_name $cell] \
        [get_property $cell ref_name] [get_full_name $driver]]
    }
  }
}
if {[llength $samplers] == 0} {
  error "block sta: no sampler is driven by an hr_ cell"
}

# Setup, every input pin and output edge. A ratioed output is read at the flop's VIH or VIL and not
# at 50%, so the time from 50% to that level (char's record) is added before the worst path is
# chosen. td is the arrival from the launching edge less the sampler's clock latency, which makes
# the margin T - 2(td + ts) equal to twice the least setup slack.
# A run that stops on an error leaves no part-written paths file behind.
if {[catch {
  set channel [open $paths_file.part w]
  puts $channel "sampler,cell,pin,edge,slew_ns,load_pf,arc_ns,slack_50_ns,band_ns,slack_ns,td_ns,ts_ns"
  set setups {}
  foreach sampler $samplers {
    lassign $sampler d cell ref output
    foreach input [get_pins -of_objects [get_cells $cell] -filter "direction == input"] {
      set input_name [get_full_name $input]
      set pin [get_property $input lib_pin_name]
      foreach edge {rise fall} {
        set path [worst_path -path_delay max -through $input -${edge}_through [get_pins $output] \
                    -to [get_pins $d]]
        if {$path eq ""} {
          error "block sta: no constrained setup path from $input_name ($edge) to $d"
        }

        set points [dict get $path source_path]
        set at_input [point_on $points $input_name]
        set at_output [point_on $points $output]
        set slew_ns [expr {[dict get $at_input slew] * 1e9}]
        set load_pf [expr {[dict get $at_output capacitance] * 1e12}]
        set arc_ns [expr {([dict get $at_output arrival] - [dict get $at_input arrival]) * 1e9}]
        set band_ns 0.0
        set library [get_name [get_property [lindex [get_lib_cells */$ref] 0] library]]
        if {[string match hr_cells_ratioed_* $library] && ![dict exists $bands $ref]} {
          error "block sta: $ref is in $library but not in the record $record_file"
        }
        if {[dict exists $bands $ref]} {
          if {![dict exists $bands $ref $pin $edge]} {
            error "block sta: the record has no $edge arc of $ref from $pin"
          }
          set band_ns [table_lookup $index_1 $index_2 [dict get $bands $ref $pin $edge] $slew_ns $load_pf]
        }

        # launch and capture edges, and the capture interval
        set launch [expr {[dict get [lindex [dict get $path source_clock_path] 0] arrival] * 1e9}]
        set target_path [dict get $path target_clock_path]
        set capture_edge [expr {[dict get [lindex $target_path 0] arrival] * 1e9}]
        set capture_latency [expr {[dict get [lindex $target_path end] arrival] * 1e9 - $capture_edge}]
        set capture $capture_edge
        while {$capture <= $launch + 1e-6} {
          set capture [expr {$capture + $period}]
        }
        set ts_ns [expr {[dict get $path margin] * 1e9}]
        set required [expr {[dict get $path required_time] * 1e9}]
        set crpr [expr {[dict get $path crpr] * 1e9}]
        set expected [expr {$capture + $capture_latency + $crpr - $ts_ns}]
        if {abs($required - $expected) > 0.002} {
          error "block sta: required time $required ns of $d is not the capture edge $capture ns\
                 plus latency less setup ($expected ns); the SDC has a term this script leaves out"
        }

        set slack_50 [expr {[dict get $path slack] * 1e9}]
        set slack [expr {$slack_50 - $band_ns}]
        set td_ns [expr {$capture - $launch - $ts_ns - $slack}]
        puts $channel [format "%s,%s,%s,%s,%.5f,%.6f,%.5f,%.5f,%.5f,%.5f,%.5f,%.5f" $d $cell $pin \
                         $edge $slew_ns $load_pf $arc_ns $slack_50 $band_ns $slack $td_ns $ts_ns]
        lappend setups [dict create slack $slack td $td_ns ts $ts_ns interval [expr {$capture - $launch}]]
      }
    }
  }
  close $channel

  # hold, at 50% of VDD
  set holds {}
  foreach sampler $samplers {
    set d [lindex $sampler 0]
    set path [worst_path -path_delay min -to [get_pins $d]]
    if {$path eq ""} {
      error "block sta: no constrained hold path to $d"
    }
    set slack [expr {[dict get $path slack] * 1e9}]
    lappend holds [dict create slack $slack]
  }
} message options]} {
  catch {close $channel}
  file delete $paths_file.part
  error $message [dict get $options -errorinfo]
}

file rename -force $paths_file.part $paths_file

set worst [least_slack $setups]
set hold [dict get [least_slack $holds] slack]
set margin [expr {2 * [dict get $worst slack]}]
if {abs([dict get $worst interval] - $period / 2) > 1e-6} {
  puts "note: the worst setup path spans [dict get $worst interval] ns, not half the period"
}
puts [format "samplers = %d" [llength $samplers]]
puts [format "period_ns = %.4f" $period]
puts [format "td_ns = %.4f" [dict get $worst td]]
puts [format "ts_ns = %.4f" [dict get $worst ts]]
puts [format "margin_ns = %.4f" $margin]
puts [format "hold_slack_ns = %.4f" $hold]
