# OpenROAD takes zd_buf_2 for a buffer and removes it at timing-driven placement and in repair_timing,
# and the resizer can swap any slice for a kit cell of the same footprint. Every slice is kept as written.
set slices {}
foreach cell [get_cells *] {
  if { [string match "zd_*" [get_property $cell ref_name]] } {
    lappend slices $cell
  }
}

if { [llength $slices] == 0 } {
  error "no zonedeck slice in [current_design]"
}

# Global connection skips dont_touch instances, so the rails are joined here before the flag is set.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_dont_touch $slices
puts "dont_touch on [llength $slices] zonedeck slices"
