# ---------------------------------------------------------------------------
# block_timing.tcl    OpenSTA delays of the test block's bundled paths
# ---------------------------------------------------------------------------
# block_timing.py sets the file names in the environment.

set liberty_files $env(BLOCK_TIMING_LIBERTY)
set netlist_file  $env(BLOCK_TIMING_NETLIST)
set spef_file     $env(BLOCK_TIMING_SPEF)
set sdc_file      $env(BLOCK_TIMING_SDC)
set top           hoshake_test
set bits          {0 1 2 3}
set grants        {G1 G2}

# ===========================================================================
# Design
# ===========================================================================

foreach path $liberty_files {
  read_liberty $path
  puts "read liberty $path"
}
read_verilog $netlist_file
link_design $top
puts "read verilog $netlist_file"
if {$spef_file ne ""} {
  read_spef $spef_file
  puts "read spef $spef_file"
}
read_sdc $sdc_file
puts "read sdc $sdc_file"

# ===========================================================================
# Path queries
# ===========================================================================

proc ns {seconds} {
  return [format %.6f [sta::time_sta_ui $seconds]]
}

proc point_arrival {end pin} {
  foreach point [get_property $end points] {
    if {[get_full_name [get_property $point pin]] eq $pin} {
      return [get_property $point arrival]
    }
  }
  return ""
}

proc start_point {end} {
  set point [lindex [get_property $end points] 0]
  return "[get_full_name [get_property $point pin]] [$point edge]"
}

# A latch start point is its GATE, which OpenSTA keeps out of the path points.
# An unclocked latch launches there at the source clock latency, zero here.
proc launch_arrival {end pin} {
  set arrival [point_arrival $end $pin]
  if {$arrival ne ""} {
    return $arrival
  }
  set pins [lmap path_pin [[$end path] pins] {get_full_name $path_pin}]
  if {[lindex $pins end] eq $pin && [get_property $end startpoint_clock] eq "NULL"} {
    return [ns [$end source_clk_latency]]
  }
  return ""
}

# Delay from a launch pin on the path to its endpoint. A launch pin missing
# from the path gives no row, which block_timing.py reports as a missing path.
proc path_delay {end launch} {
  set launched [launch_arrival $end $launch]
  if {$launched eq ""} {
    return ""
  }
  set arrived [get_property [lindex [get_property $end points] end] arrival]
  return [format %.6f [expr {$arrived - $launched}]]
}

# The one path that the query finds and its delay from the launch, or a
# nopath line and an empty list
proc launched_path {label min_max launch arguments} {
  set ends [find_timing_paths -path_delay $min_max {*}$arguments]
  if {[llength $ends] != 1} {
    puts "nopath $label"
    return {}
  }
  set end [lindex $ends 0]
  set delay [path_delay $end $launch]
  if {$delay eq ""} {
    puts "nopath $label"
    return {}
  }
  return [list $end $delay]
}

proc data_row {hop group bit edge min_max launch arguments} {
  set label "data $hop $group $bit $edge $min_max"
  set found [launched_path $label $min_max $launch $arguments]
  if {$found eq {}} {
    return
  }
  lassign $found end delay
  if {![$end is_path_delay]} {
    puts "nopath $label"
    return
  }
  puts "$label launch $launch from [start_point $end] delay $delay\
        check [ns [$end margin]] [$end check_role] slack [ns [$end slack]]"
}

proc request_row {hop group bit min_max launch arguments} {
  set label "request $hop $group $bit fall $min_max"
  set found [launched_path $label $min_max $launch [list -unconstrained {*}$arguments]]
  if {$found eq {}} {
    return
  }
  lassign $found end delay
  puts "$label launch $launch from [start_point $end] delay $delay"
}

# ===========================================================================
# Entry hop: grant to stage 1
# ===========================================================================

# The select idles at zero, so a grant only ever raises a stage 1 D
foreach grant $grants {
  set through [get_pins u_mutex/$grant]
  foreach bit $bits {
    foreach min_max {max min} {
      data_row entry $grant $bit rise $min_max u_mutex/$grant \
        [list -rise_through $through -rise_to [get_pins u_stage1_$bit/D]]
      request_row entry $grant $bit $min_max u_mutex/$grant \
        [list -rise_through $through -fall_to [get_pins u_stage1_$bit/GATE]]
    }
  }
}

# ===========================================================================
# Hop 1 to 2: stage 1 latch to stage 2
# ===========================================================================

foreach bit $bits {
  set gate [get_pins u_stage1_$bit/GATE]
  foreach min_max {max min} {
    foreach edge {rise fall} {
      data_row 1to2 RIN $bit $edge $min_max u_stage1_$bit/GATE \
        [list -rise_from $gate -${edge}_to [get_pins u_stage2_$bit/D]]
    }
    request_row 1to2 RIN $bit $min_max u_ctl1/RIN \
      [list -rise_through [get_pins u_ctl1/RIN] -fall_to [get_pins u_stage2_$bit/GATE]]
  }
}

# ===========================================================================
# SDC bounds at every receiving D
# ===========================================================================

foreach stage {1 2} {
  foreach bit $bits {
    set pin u_stage${stage}_$bit/D
    foreach min_max {max min} {
      set ends [find_timing_paths -path_delay $min_max -to [get_pins $pin]]
      if {[llength $ends] != 1 || ![[lindex $ends 0] is_path_delay]} {
        puts "nopath bound $pin $min_max"
        continue
      }
      set end [lindex $ends 0]
      puts "bound $pin $min_max from [start_point $end] slack [ns [$end slack]]"
    }
  }
}

# ===========================================================================
# Disabled arcs
# ===========================================================================

sta::redirect_string_begin
report_disabled_edges
set text [string trimright [sta::redirect_string_end] "\n"]
if {$text ne ""} {
  foreach line [split $text "\n"] {
    puts "disabled $line"
  }
}
puts "done"
