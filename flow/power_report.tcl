proc annotated_share {text} {
  set counts [dict create]
  foreach {line source count} [regexp -all -inline -line {^(\w+)\s+(\d+)\s*$} $text] {
    dict set counts $source $count
  }
  if {![dict exists $counts unannotated]} {
    error "no unannotated count in the activity report"
  }

  # the report leaves out the vcd row when nothing matched
  set annotated 0
  if {[dict exists $counts vcd]} {
    set annotated [dict get $counts vcd]
  }
  set pins [tcl::mathop::+ {*}[dict values $counts]]
  if {$pins == 0} {
    error "the activity report counts no pins"
  }
  return [list $annotated $pins]
}

proc total_power {text} {
  set rows [regexp -all -inline -line {^Total\s.*$} $text]
  if {[llength $rows] != 1} {
    error "expected one Total row in the power report, found [llength $rows]"
  }
  set fields [regexp -all -inline {\S+} [lindex $rows 0]]
  if {[llength $fields] != 6} {
    error "unexpected Total row: [lindex $rows 0]"
  }
  lassign $fields label internal switching leakage total share
  foreach value [list $internal $switching $leakage $total] {
    if {![string is double -strict $value] || $value < 0} {
      error "unexpected Total row: [lindex $rows 0]"
    }
  }
  if {abs($internal + $switching + $leakage - $total) > 0.02 * $total || $total <= 0} {
    error "Total row does not add up: [lindex $rows 0]"
  }
  return $total
}
