read_db $::env(TRACKS_ODB)

set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]
set die [$block getDieArea]

proc microns { value } {
  return [format "%.3f" [expr { double($value) / $::units }]]
}

set out [open $::env(TRACKS_FILE) w]
puts $out "layer direction axis pitch offset count"
foreach grid [$block getTrackGrids] {
  set layer [$grid getTechLayer]

  # Offsets are taken from the die's lower-left corner, as make_tracks gives them.
  foreach axis {x y} {
    if { $axis == "x" } {
      set patterns [$grid getNumGridPatternsX]
      set start [$die xMin]
    } else {
      set patterns [$grid getNumGridPatternsY]
      set start [$die yMin]
    }
    for { set i 0 } { $i < $patterns } { incr i } {
      if { $axis == "x" } {
        lassign [$grid getGridPatternX $i] origin count step
      } else {
        lassign [$grid getGridPatternY $i] origin count step
      }
      set offset [expr { ($origin - $start) % $step }]
      puts $out [format "%s %s %s %s %s %d" [$layer getName] [string tolower [$layer getDirection]] \
        $axis [microns $step] [microns $offset] $count]
    }
  }
}
close $out
