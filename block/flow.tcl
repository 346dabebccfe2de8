# HUSTLE block flow

proc setting {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return $::env($name)
  }
  return $default
}

proc fail {message} {
  puts "block: FAIL $message"
  exit 1
}

set pdk_root [setting PDK_ROOT /opt/pdk]
set lef_dir [setting BLOCK_LEF build/lef]
set out_dir [setting BLOCK_OUT build/block]
set netlist [setting BLOCK_NETLIST block/hustle_block.v]
set constraints [setting BLOCK_SDC block/hustle_block.sdc]
set liberty [setting BLOCK_LIB lib/hustle_tt.lib]
set design hustle_block

# Floorplan and seed
set rows 6
set utilisation 0.50
set tap_pitch 20.0
set margin_x 2.40
set seed 7

# Template, in um
set site_width 0.48
set row_height 9.24
set stripe_low 4.42
set stripe_high 4.82
set rail_width 0.44
set tap_master TAP
set fillers {FILL3 FILL}

# Supply straps over a TAP column: offset from its left side and width, in um
set straps [dict create VSS {0.24 0.24} VDDH {0.96 0.72} VDD {1.68 0.24}]

file mkdir $out_dir

# Read the views
puts "block: reading LEF from $lef_dir and $netlist"
read_lef $pdk_root/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef $lef_dir/hustle_site.lef
foreach lef [lsort [glob -directory $lef_dir *.lef]] {
  if {[file tail $lef] ne "hustle_site.lef"} {
    read_lef $lef
  }
}
read_liberty $liberty
read_verilog $netlist
link_design $design
read_sdc $constraints

set db [ord::get_db]
set block [ord::get_db_block]
set tech [ord::get_db_tech]
set dbu [$tech getDbUnitsPerMicron]
proc dbu {um} { return [expr {round($um * $::dbu)}] }
proc um {value} { return [expr {double($value) / $::dbu}] }

# Size the core from the cells
# The width is solved together with the number of TAP columns, so that cells
# and TAPs fill the target share of the core with a column every tap_pitch.
set tap_width [um [[$db findMaster $tap_master] getWidth]]
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set cell_area [expr {$cell_area + [um [$master getWidth]] * [um [$master getHeight]]}]
}
set logic_width [expr {$cell_area / ($rows * $row_height)}]
set columns 0
for {set pass 0} {$pass < 3} {incr pass} {
  set core_width [expr {($logic_width + ($columns + 2) * $tap_width) / $utilisation}]
  set columns [expr {int(ceil(($core_width - $tap_width) / $tap_pitch)) - 1}]
}
set core_sites [expr {int(ceil(($logic_width + ($columns + 2) * $tap_width) / $utilisation / $site_width))}]
set core_width [expr {$core_sites * $site_width}]
set core_height [expr {$rows * $row_height}]

# Put the core on the site grid
# initialize_floorplan moves a core whose corner is off the site grid (IFP-0028),
# so the core starts one row height above the die's corner.
set core_x $margin_x
set core_y $row_height
set core_right [expr {$core_x + $core_width}]
set core_top [expr {$core_y + $core_height}]
initialize_floorplan -site HustleSite \
  -die_area [list 0 0 [expr {$core_right + $margin_x}] [expr {$core_top + $row_height}]] \
  -core_area [list $core_x $core_y $core_right $core_top]
puts [format "block: core %.2f x %.2f um in %d rows" $core_width $core_height [llength [$block getRows]]]

# Make the project's tracks
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.24 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}

# End every row with TAP
place_endcaps -left_edge $tap_master -right_edge $tap_master

# Place TAP columns at the same x in every row
set tap_columns {}
for {set column 1} {$column <= $columns} {incr column} {
  set sites [expr {round($column * ($core_width - $tap_width) / ($columns + 1) / $site_width)}]
  lappend tap_columns [expr {$core_x + $sites * $site_width}]
}
foreach row [$block getRows] {
  foreach x $tap_columns {
    set inst [odb::dbInst_create $block [$db findMaster $tap_master] \
      "tap_[$row getName]_[expr {round(($x - $core_x) / $site_width)}]"]
    $inst setOrient [$row getOrient]
    $inst setLocation [dbu $x] [lindex [$row getOrigin] 1]
    $inst setPlacementStatus FIRM
  }
}
set tap_lefts [concat $core_x $tap_columns [expr {$core_right - $tap_width}]]
puts "block: TAP columns at [join [lmap x $tap_lefts {format %.2f $x}] {, }] um"

# Connect the supplies
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VDDH -pin_pattern {^VDDH$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# Follow the VSS and VDD rails on Metal1
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE
add_pdn_stripe -grid core -layer Metal1 -width $rail_width -followpins
pdngen

# Define the via stacks
# Every pad is at least the 0.144 um2 that Metal2 to Metal4 ask, and the two
# VDDH cuts stand 0.42 um apart for the 0.22 um cut spacing.
proc stack_via {name cut bottom bottom_pad top top_pad cut_centres} {
  set via [odb::dbVia_create $::block $name]
  foreach centre $cut_centres {
    odb::dbBox_create $via [$::tech findLayer $cut] \
      [dbu [expr {$centre - 0.095}]] [dbu -0.095] [dbu [expr {$centre + 0.095}]] [dbu 0.095]
  }
  foreach layer [list $bottom $top] pad [list $bottom_pad $top_pad] {
    lassign $pad width height
    odb::dbBox_create $via [$::tech findLayer $layer] \
      [dbu [expr {-$width / 2}]] [dbu [expr {-$height / 2}]] [dbu [expr {$width / 2}]] [dbu [expr {$height / 2}]]
  }
  return $via
}
set stack(VDDH) [list \
  [stack_via stripe_via2 Via2 Metal2 {0.72 0.30} Metal3 {0.72 0.30} {-0.21 0.21}] \
  [stack_via stripe_via3 Via3 Metal3 {0.72 0.30} Metal4 {0.72 0.30} {-0.21 0.21}]]
set stack(VSS) [list \
  [stack_via rail_via1 Via1 Metal1 [list 0.24 $rail_width] Metal2 {0.24 0.62} 0] \
  [stack_via rail_via2 Via2 Metal2 {0.24 0.62} Metal3 {0.24 0.62} 0] \
  [stack_via rail_via3 Via3 Metal3 {0.24 0.62} Metal4 {0.24 0.62} 0]]
set stack(VDD) $stack(VSS)

# Find the rails and stripes from the rows' flips, in database units
foreach row [$block getRows] {
  set row_y [lindex [$row getOrigin] 1]
  set row_top [[$row getBBox] yMax]
  if {[$row getOrient] eq "R0"} {
    lappend lines(VSS) $row_y
    lappend lines(VDD) $row_top
  } else {
    lappend lines(VDD) $row_y
    lappend lines(VSS) $row_top
  }
  lappend lines(VDDH) [expr {$row_y + [dbu [expr {($stripe_low + $stripe_high) / 2}]]}]
}
foreach net_name {VSS VDD} {
  set lines($net_name) [lsort -unique -integer $lines($net_name)]
}

# Open a special wire on each supply
foreach net_name {VSS VDD VDDH} {
  set net [$block findNet $net_name]
  $net setSpecial
  set supply_wire($net_name) [odb::dbSWire_create $net ROUTED]
}

# Draw each row's VDDH stripe on Metal2
# The cells' stripes meet at every abutment, but the special wire makes the
# row one shape, as pdngen does for the Metal1 rails.
set metal2 [$tech findLayer Metal2]
set half_stripe [expr {($stripe_high - $stripe_low) / 2}]
foreach y $lines(VDDH) {
  odb::dbSBox_create $supply_wire(VDDH) $metal2 [dbu $core_x] [expr {$y - [dbu $half_stripe]}] \
    [dbu $core_right] [expr {$y + [dbu $half_stripe]}] FOLLOWPIN
}

# Strap the supplies on Metal4 over every TAP column
# VSS and VDD are strapped beside VDDH, because each row's rail is otherwise
# an island that check_power_grid refuses (PSM-0069).
set metal4 [$tech findLayer Metal4]
foreach x $tap_lefts {
  dict for {net_name strap} $straps {
    lassign $strap offset width
    set centre [expr {$x + $offset}]
    set left [expr {$centre - $width / 2}]
    set right [expr {$centre + $width / 2}]
    odb::dbSBox_create $supply_wire($net_name) $metal4 [dbu $left] [dbu $core_y] [dbu $right] [dbu $core_top] STRIPE
    foreach y $lines($net_name) {
      foreach via $stack($net_name) {
        odb::dbSBox_create $supply_wire($net_name) $via [dbu $centre] $y STRIPE
      }
    }
    lappend strap_spans($net_name) [list $left $right]
  }
}

# Check that every strap lies over a TAP in every row
foreach row [$block getRows] {
  set taps {}
  foreach inst [$block getInsts] {
    set box [$inst getBBox]
    if {[[$inst getMaster] getName] eq $tap_master && [$box yMin] == [[$row getBBox] yMin]} {
      lappend taps [list [$box xMin] [$box xMax]]
    }
  }
  dict for {net_name strap} $straps {
    foreach span $strap_spans($net_name) {
      lassign $span left right
      set covered 0
      foreach tap $taps {
        if {[lindex $tap 0] <= [dbu $left] && [lindex $tap 1] >= [dbu $right]} {
          set covered 1
        }
      }
      if {!$covered} {
        fail "the $net_name strap at $left um crosses [$row getName] off a TAP"
      }
    }
  }
}
puts "block: every strap lies over a TAP in every row"

# Pin each supply at the top of its straps
foreach net_name {VSS VDD VDDH} {
  set net [$block findNet $net_name]
  set bterm [odb::dbBTerm_create $net $net_name]
  $bterm setIoType INOUT
  $bterm setSigType [$net getSigType]
  $bterm setSpecial
  foreach span $strap_spans($net_name) {
    lassign $span left right
    set pin [odb::dbBPin_create $bterm]
    odb::dbBox_create $pin $metal4 [dbu $left] [dbu [expr {$core_top - 0.72}]] [dbu $right] [dbu $core_top]
    $pin setPlacementStatus FIRM
  }
}

# Check that every supply shape is connected
foreach net_name {VSS VDD VDDH} {
  check_power_grid -net $net_name
}

# Place the signal pins, inputs left and outputs right
set_io_pin_constraint -direction input -region left:*
set_io_pin_constraint -direction output -region right:*
place_pins -hor_layers Metal3 -ver_layers Metal4

# Place the lanes
global_placement -density 0.45
detailed_placement
optimize_mirroring
check_placement -verbose

# Fill every gap
filler_placement $fillers
global_connect

# Check for one-site gaps and empty sites
# check_placement refuses one-site gaps by itself in this build, where
# -disallow_one_site_gaps is deprecated (DPL-0004).
check_placement -verbose
foreach row [$block getRows] {
  set row_box [$row getBBox]
  set spans {}
  foreach inst [$block getInsts] {
    set box [$inst getBBox]
    if {[$box yMin] == [$row_box yMin]} {
      lappend spans [list [$box xMin] [$box xMax] [$inst getName]]
    }
  }
  set reach [$row_box xMin]
  foreach span [lsort -integer -index 0 $spans] {
    lassign $span left right name
    if {$left != $reach} {
      fail "[$row getName] has [expr {($left - $reach) / [dbu $site_width]}] empty sites before $name"
    }
    set reach $right
  }
  if {$reach != [$row_box xMax]} {
    fail "[$row getName] ends in empty sites"
  }
}
puts "block: every site of every row is covered"
write_db $out_dir/${design}_placed.odb

# Route the signals on Metal2 to Metal5
set_routing_layers -signal Metal2-Metal5
global_route
tee -variable route_log [list detailed_route -or_seed $seed -output_drc $out_dir/${design}_route_drc.rpt -verbose 1]
set violations [drt::detailed_route_num_drvs]
if {$violations != 0} {
  fail "detailed routing left $violations violations, see $out_dir/${design}_route_drc.rpt"
}

# Write the routed block
write_db $out_dir/$design.odb
write_def $out_dir/$design.def
puts "block: wrote $out_dir/$design.odb and $out_dir/$design.def"

# Report the block's figures
if {![regexp {.*Total wire length = ([0-9.]+) um} $route_log -> wire_length]
    || ![regexp {.*Total number of vias = ([0-9]+)} $route_log -> vias]} {
  fail "the router's log gives no total wire length or via count"
}
set core_area [expr {$core_width * $core_height}]
set placed_area 0.0
foreach inst [$block getInsts] {
  set name [[$inst getMaster] getName]
  incr count($name)
  if {[lsearch -exact $fillers $name] < 0} {
    set placed_area [expr {$placed_area + [um [[$inst getMaster] getWidth]] * $row_height}]
  }
}
set utilised [expr {100 * $placed_area / $core_area}]
puts [format "block: core area %.2f um2" $core_area]
puts [format "block: utilisation %.1f %% by cells and TAPs" $utilised]
puts "block: wire length $wire_length um, $vias vias, $violations violations"
set figures [open $out_dir/$design.figures w]
puts $figures [format "core_um %.2f %.2f" $core_width $core_height]
puts $figures "rows $rows"
puts $figures [format "core_area_um2 %.2f" $core_area]
puts $figures [format "utilisation_pct %.1f" $utilised]
puts $figures "wire_length_um $wire_length"
puts $figures "vias $vias"
puts $figures "violations $violations"
foreach library [$db getLibs] {
  foreach master [$library getMasters] {
    set name [$master getName]
    if {![info exists count($name)]} {
      fail "$name is in $lef_dir but not in the block"
    }
    puts "block: $count($name) x $name"
    puts $figures "cell $name $count($name)"
  }
}
close $figures
