source [file join [file dirname [info script]] power_report.tcl]

# sta sends the stderr channel to stdout, so notes go to the device instead
set diagnostics [open /dev/stderr w]

proc note {text} {
  puts $::diagnostics $text
  flush $::diagnostics
}

proc setting {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return $::env($name)
  }
  if {$default eq ""} {
    error "$name is not set"
  }
  return $default
}

proc logic_power {} {
  set liberty [setting LOGIC_LIBERTY $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib]
  set netlist [setting LOGIC_NETLIST build/synth/asscyc10_ctrl.v]
  set top [setting LOGIC_TOP asscyc10_ctrl]
  set vcd [setting LOGIC_VCD ""]
  set scope [setting LOGIC_SCOPE asscyc10_cosim/ctrl]
  set supply 1.2
  set minimum_share 0.95

  foreach file [list $liberty $netlist $vcd] {
    if {![file isfile $file] || ![file readable $file]} {
      error "cannot read $file"
    }
  }

  read_liberty $liberty
  read_verilog $netlist
  if {![link_design $top]} {
    error "cannot link $top"
  }
  create_clock -name clk -period 500 [get_ports clk]

  # read_vcd only warns on a short or foreign file, so every warning fails here
  sta::redirect_string_begin
  set failed [catch {read_vcd -scope $scope $vcd} message]
  set log [sta::redirect_string_end]
  if {$failed} {
    error "read_vcd failed: $message"
  }
  if {[regexp -line {^Warning.*$} $log warning]} {
    error "read_vcd: $warning"
  }

  sta::redirect_string_begin
  report_activity_annotation
  set log [sta::redirect_string_end]
  lassign [annotated_share $log] annotated pins
  set share [expr {double($annotated) / $pins}]
  note [format "annotated pins: %d of %d (%.3f)" $annotated $pins $share]
  if {$share < $minimum_share} {
    error [format "the VCD annotates %.3f of the pins, below %.2f (scope %s)" $share $minimum_share $scope]
  }

  sta::redirect_string_begin
  report_power -digits 6
  set log [sta::redirect_string_end]
  note $log
  set watts [total_power $log]

  return [expr {$watts / $supply * 1e6}]
}

if {[catch {logic_power} current]} {
  note "power: $current"
  exit 1
}
puts [format "logic_ua = %.4f" $current]
exit 0
