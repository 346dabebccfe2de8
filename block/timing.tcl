# HUSTLE block timing

proc setting {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return $::env($name)
  }
  return $default
}

proc fail {message} {
  puts "timing: FAIL $message"
  exit 1
}

proc captured {command} {
  sta::redirect_string_begin
  set failed [catch {uplevel 1 $command} message]
  set text [sta::redirect_string_end]
  if {$failed} {
    fail "$command stopped: $message"
  }
  return $text
}

set corner [setting BLOCK_CORNER tt]
set lib_dir [setting BLOCK_LIB_DIR build/lib]
set out_dir [setting BLOCK_OUT build/block]
set netlist [setting BLOCK_NETLIST block/hustle_block.v]
set constraints [setting BLOCK_SDC block/hustle_block.sdc]
set activity [setting BLOCK_ACTIVITY 0.2]
set design hustle_block
set liberty $lib_dir/hustle_$corner.lib
set spef $out_dir/$design.spef
set figures $out_dir/$design.timing_$corner
set report $figures.rpt
set log $figures.log
set power_figures $out_dir/$design.power_$corner
set power_report $power_figures.rpt

# Clear the last run and check the inputs
file delete -force $figures $report $log $power_figures $power_report
foreach input [list $liberty $netlist $constraints $spef] {
  if {![file isfile $input]} {
    fail "$input is missing"
  }
}
log_begin $log

# Read the design
puts "timing: corner $corner with $liberty and $spef"
read_liberty $liberty
read_verilog $netlist
link_design $design
read_sdc $constraints
read_spef $spef

# Check the constraints and the parasitics
set unconstrained [string trim [captured {check_setup -unconstrained_endpoints}]]
if {$unconstrained ne ""} {
  fail "[join [split $unconstrained \n] { }]"
}
check_setup -verbose
set annotation [captured report_parasitic_annotation]
if {![regexp {Found 0 unannotated drivers} $annotation]
    || ![regexp {Found 0 partially unannotated drivers} $annotation]} {
  fail "the SPEF leaves drivers unannotated: [join [split [string trim $annotation] \n] { }]"
}

# Find the lanes, a[i] to x[i]
set lanes {}
foreach port [get_ports -quiet a*] {
  if {[regexp {^a\[([0-9]+)\]$} [get_full_name $port] -> index]} {
    lappend lanes $index
  }
}
set lanes [lsort -integer $lanes]
if {$lanes eq ""} {
  fail "$design has no input a\[i\]"
}

# Time each lane to both edges at x
# The stages are read from the report's lines, because a path point does not
# give its edge. The delay leaves out the input delay of the SDC.
set stage_pattern {^\s*(?:([0-9.]+)\s+)?([0-9.]+)\s+(-?[0-9.]+)\s+([0-9.]+)\s+([\^v])\s+(\S+)\s+\((\S+)\)\s*$}
set clock_pattern {^[-0-9. ]+[\^v ]\s*(clock \S+ \((rise|fall) edge\)|clock network delay \(\w+\)|input external delay)\s*$}
set reports {}
set lane_lines {}
set path_lines {}
foreach index $lanes {
  set start "a\[$index\]"
  set end "x\[$index\]"
  set end_port [get_ports -quiet $end]
  if {[llength $end_port] != 1 || [get_full_name $end_port] ne $end} {
    fail "lane $index has no output $end"
  }
  set start_port [get_ports $start]
  set delays {}
  foreach edge {rise fall} {
    set ends [find_timing_paths -from $start_port -${edge}_to $end_port]
    if {[llength $ends] == 0} {
      fail "lane $index has no path from $start to a $edge at $end"
    }
    set text [captured [list report_checks -from $start_port -${edge}_to $end_port \
      -fields {slew cap input_pins} -digits 4]]
    lappend reports $text

    # Read the stages between the header and the arrival time
    set stages {}
    set reading 0
    foreach line [split $text \n] {
      if {!$reading} {
        set reading [regexp {^-+$} $line]
      } elseif {[regexp {data arrival time\s*$} $line]} {
        break
      } elseif {[regexp $stage_pattern $line -> cap slew delay time sense pin cell]} {
        if {$cap eq ""} {
          set cap -
        }
        lappend stages [list $pin $cell [expr {$sense eq "^" ? "rise" : "fall"}] $delay $time $slew $cap]
      } elseif {![regexp $clock_pattern $line]} {
        fail "lane $index $edge: cannot read the report line '$line'"
      }
    }
    if {[llength $stages] < 2} {
      fail "lane $index $edge: the report has no stages"
    }
    lassign [lindex $stages 0] first_pin first_cell - - first_time
    lassign [lindex $stages end] last_pin last_cell last_edge - last_time
    if {$first_pin ne $start || $first_cell ne "in" || $last_pin ne $end || $last_cell ne "out"
        || $last_edge ne $edge} {
      fail "lane $index $edge: the report runs from $first_pin to a $last_edge at $last_pin"
    }
    set delay [format %.4f [expr {$last_time - $first_time}]]
    lappend delays $edge $delay
    lappend path_lines "path $index $edge"
    foreach stage $stages {
      lassign $stage pin cell sense step time slew cap
      lappend path_lines [format "stage %s %s %s %s %.4f %s %s" $pin $cell $sense $step \
        [expr {$time - $first_time}] $slew $cap]
    }
  }
  puts "timing: lane $index [dict get $delays rise] ns to a rise at $end, [dict get $delays fall] ns to a fall"
  lappend lane_lines "lane $index rise [dict get $delays rise] fall [dict get $delays fall]"
}

# Hold iso low and toggle every a at the stated activity
# The timing above is captured first, so the case analysis touches only the
# power. OpenSTA's activity propagation ignores case analysis, so iso also
# gets no transitions and a duty of 0; otherwise it would toggle at the default
# input activity and charge ISO_AND_X1 for its ISO arc.
if {![string is double -strict $activity] || $activity < 0} {
  fail "the activity $activity is no number of transitions a clock period"
}
set_case_analysis 0 [get_ports iso]
set_power_activity -input_ports [get_ports iso] -activity 0 -duty 0
set_power_activity -input_ports [get_ports a*] -activity $activity

# Find the transition rate that the activity gives
set period {}
foreach clock [all_clocks] {
  set clock_period [get_property $clock period]
  if {$period eq "" || $clock_period < $period} {
    set period $clock_period
  }
}
if {$period eq ""} {
  fail "the SDC defines no clock for the activity"
}
set rate [expr {$activity / ($period * 1e-9)}]
foreach index $lanes {
  set density [lindex [get_property [get_ports "a\[$index\]"] activity] 0]
  if {abs($density - $rate) > 1e-3 * $rate} {
    fail "a\[$index\] toggles $density times a second, not $rate"
  }
}
puts "timing: power with iso held low and activity $activity on a, [format %.4g $rate] transitions a second"

# Report the power of the block and of every instance
set power_pattern {([-0-9.e+]+)\s+([-0-9.e+]+)\s+([-0-9.e+]+)\s+([-0-9.e+]+)}
set design_text [captured {report_power -digits 4}]
set instance_text [captured {report_power -instances [get_cells *] -digits 4}]
set total_line {}
foreach line [split $design_text \n] {
  if {[regexp "^Total\\s+$power_pattern\\s+\[0-9.\]+%\\s*\$" $line -> internal switching leakage total]} {
    set total_line [format "total %.4e %.4e %.4e %.4e" $internal $switching $leakage $total]
  }
}
if {$total_line eq ""} {
  fail "report_power gives no total"
}
set instances {}
foreach cell [get_cells *] {
  dict set instances [get_full_name $cell] [get_property $cell ref_name]
}
set instance_lines {}
set reported {}
set reading 0
foreach line [split $instance_text \n] {
  if {!$reading} {
    set reading [regexp {^-+$} $line]
  } elseif {[regexp "^\\s*$power_pattern\\s+(\\S+)\\s*\$" $line -> internal switching leakage total name]} {
    if {![dict exists $instances $name] || [dict exists $reported $name]} {
      fail "report_power names an instance $name that the design does not hold or names it twice"
    }
    dict set reported $name 1
    lappend instance_lines [format "instance %s %s %.4e %.4e %.4e %.4e" $name [dict get $instances $name] \
      $internal $switching $leakage $total]
  } elseif {[string trim $line] ne ""} {
    fail "cannot read the power report line '$line'"
  }
}
if {[llength $instance_lines] != [dict size $instances]} {
  fail "report_power gives [llength $instance_lines] of [dict size $instances] instances"
}
puts "timing: power [lindex $total_line 4] W in all, [llength $instance_lines] instances"

# Fail on any warning or error in the log
log_end
set channel [open $log]
set logged [read $channel]
close $channel
if {[regexp -line {^(Warning|Error).*$} $logged message]} {
  fail "OpenSTA reported $message"
}

# Write the report and the figures
set channel [open $report w]
puts $channel [join $reports \n]
close $channel
set channel [open $figures.part w]
puts $channel "corner $corner"
puts $channel [join [concat $lane_lines $path_lines] \n]
close $channel
set channel [open $power_report w]
puts $channel "$design_text\n$instance_text"
close $channel
set channel [open $power_figures.part w]
puts $channel "corner $corner"
puts $channel "activity $activity period [format %.4f $period] rate [format %.4e $rate]"
puts $channel "held iso 0"
puts $channel [join [lsort -dictionary $instance_lines] \n]
puts $channel $total_line
close $channel
file rename -force $figures.part $figures
file rename -force $power_figures.part $power_figures
puts "timing: wrote $figures, $power_figures and their reports"
