# ---------------------------------------------------------------------------
# pin_access.tcl    Detailed-router pin access of the placed cells
# ---------------------------------------------------------------------------
# The run folder's setup.tcl sets the file names and layers, then sources this.
# Without a DEF file it only reports the cells' libraries.

set db [ord::get_db]
set report [open $report_file w]

# Libraries
read_lef $tech_lef
read_lef $site_lef
foreach path $cell_lefs {
  set known [llength [$db getLibs]]
  read_lef $path
  set libraries [lrange [$db getLibs] $known end]
  puts $report "library [llength $libraries] $path"
  foreach library $libraries {
    foreach master [$library getMasters] {
      set pins {}
      foreach mterm [$master getMTerms] {
        if {[$mterm getSigType] ni {POWER GROUND}} {
          lappend pins [$mterm getName]
        }
      }
      puts $report "master [$master getName] [lsort $pins]"
    }
  }
}
if {$def_file eq ""} {
  puts $report "done"
  close $report
  exit
}
read_lef $copy_lef

# Design and tracks
read_def $def_file
source $tracks_tcl
set_routing_layers -signal $min_layer-$max_layer

# Pin access
# A pin without access aborts pin_access with DRT-0073 after every unique
# instance has been tried, so the caller reads those messages from the log,
# leaves the named pins unconnected and runs again.
if {[catch {pin_access} message]} {
  puts $report "aborted [string map {\n { }} $message]"
  close $report
  exit
}

# Access points per master pin
set block [ord::get_db_block]
set counts [dict create]
foreach point [$block getAccessPoints] {
  set mpin [$point getMPin]
  if {$mpin eq "NULL"} {
    continue
  }
  set mterm [$mpin getMTerm]
  dict incr counts "[[$mterm getMaster] getName] [$mterm getName]"
}

# Instance terminals
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  foreach iterm [$inst getITerms] {
    set mterm [$iterm getMTerm]
    if {[$mterm getSigType] in {POWER GROUND}} {
      continue
    }
    set key "[$master getName] [$mterm getName]"
    set count [expr {[dict exists $counts $key] ? [dict get $counts $key] : 0}]
    set connected [expr {[$iterm getNet] ne "NULL"}]
    puts $report [format "term %s %s %s %d %d %d %d" [$inst getName] [$master getName] \
      [$mterm getName] [$inst getPinAccessIdx] $connected $count \
      [llength [$iterm getPrefAccessPoints]]]
  }
}
puts $report "done"
close $report
