# HUSTLE supply grid

namespace eval hustle {
  # Template, in um
  variable stripe_low 4.42
  variable stripe_high 4.82
  variable rail_width 0.44

  # Supply straps over a TAP column: offset from its left side and width, in um
  variable straps [dict create VSS {0.24 0.24} VDDH {0.96 0.72} VDD {1.68 0.24}]

  # Supply pin at the top of each strap, in um
  variable pin_height 0.72
}

proc hustle::dbu {um} {
  return [expr {round($um * [[ord::get_db_tech] getDbUnitsPerMicron])}]
}

proc hustle::um {value} {
  return [expr {double($value) / [[ord::get_db_tech] getDbUnitsPerMicron]}]
}

proc hustle::rows {} {
  set rows [[ord::get_db_block] getRows]
  if {[llength $rows] == 0} {
    error "the block has no rows"
  }
  return $rows
}

# Give the rows' bottom and top, in database units
proc hustle::row_span {} {
  set bottom {}
  set top {}
  foreach row [rows] {
    set box [$row getBBox]
    if {$bottom eq "" || [$box yMin] < $bottom} {
      set bottom [$box yMin]
    }
    if {$top eq "" || [$box yMax] > $top} {
      set top [$box yMax]
    }
  }
  return [list $bottom $top]
}

# Find the TAP columns, in um
proc hustle::tap_columns {{tap_master TAP}} {
  set block [ord::get_db_block]
  set bottoms [lmap row [rows] {[$row getBBox] yMin}]
  set lefts [dict create]
  foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] eq $tap_master} {
      set box [$inst getBBox]
      dict lappend lefts [$box xMin] [$box yMin]
    }
  }
  set columns {}
  foreach left [lsort -integer [dict keys $lefts]] {
    set missing 0
    foreach bottom $bottoms {
      if {[lsearch -exact -integer [dict get $lefts $left] $bottom] < 0} {
        set missing 1
      }
    }
    if {!$missing} {
      lappend columns [um $left]
    }
  }
  if {[llength $columns] == 0} {
    error "no $tap_master column stands at the same x in every row"
  }
  return $columns
}

# Find the rails and stripes from the rows' flips, in database units
proc hustle::supply_lines {} {
  variable stripe_low
  variable stripe_high
  set lines [dict create VSS {} VDD {} VDDH {}]
  set stripe [dbu [expr {($stripe_low + $stripe_high) / 2}]]
  foreach row [rows] {
    set bottom [lindex [$row getOrigin] 1]
    set top [[$row getBBox] yMax]
    switch -- [$row getOrient] {
      R0 {
        dict lappend lines VSS $bottom
        dict lappend lines VDD $top
      }
      MX {
        dict lappend lines VDD $bottom
        dict lappend lines VSS $top
      }
      default {
        error "[$row getName] is flipped [$row getOrient], where rows are R0 or MX"
      }
    }
    dict lappend lines VDDH [expr {$bottom + $stripe}]
  }
  foreach net_name {VSS VDD} {
    dict set lines $net_name [lsort -unique -integer [dict get $lines $net_name]]
  }
  return $lines
}

# Define a via of one or more cuts, reusing one already defined
proc hustle::stack_via {name cut bottom bottom_pad top top_pad cut_centres} {
  set block [ord::get_db_block]
  set tech [ord::get_db_tech]
  set via [$block findVia $name]
  if {$via ne "NULL"} {
    return $via
  }
  set via [odb::dbVia_create $block $name]
  foreach centre $cut_centres {
    odb::dbBox_create $via [$tech findLayer $cut] \
      [dbu [expr {$centre - 0.095}]] [dbu -0.095] [dbu [expr {$centre + 0.095}]] [dbu 0.095]
  }
  foreach layer [list $bottom $top] pad [list $bottom_pad $top_pad] {
    lassign $pad width height
    odb::dbBox_create $via [$tech findLayer $layer] \
      [dbu [expr {-$width / 2}]] [dbu [expr {-$height / 2}]] [dbu [expr {$width / 2}]] [dbu [expr {$height / 2}]]
  }
  return $via
}

# Define the via stacks from each rail or stripe up to Metal4
# Every pad is at least the 0.144 um2 that Metal2 to Metal4 ask, and the two
# VDDH cuts stand 0.42 um apart for the 0.22 um cut spacing.
proc hustle::via_stacks {} {
  variable rail_width
  dict set stacks VDDH [list \
    [stack_via stripe_via2 Via2 Metal2 {0.72 0.30} Metal3 {0.72 0.30} {-0.21 0.21}] \
    [stack_via stripe_via3 Via3 Metal3 {0.72 0.30} Metal4 {0.72 0.30} {-0.21 0.21}]]
  dict set stacks VSS [list \
    [stack_via rail_via1 Via1 Metal1 [list 0.24 $rail_width] Metal2 {0.24 0.62} 0] \
    [stack_via rail_via2 Via2 Metal2 {0.24 0.62} Metal3 {0.24 0.62} 0] \
    [stack_via rail_via3 Via3 Metal3 {0.24 0.62} Metal4 {0.24 0.62} 0]]
  dict set stacks VDD [dict get $stacks VSS]
  return $stacks
}

# Open a special wire on each supply
proc hustle::supply_wires {} {
  set block [ord::get_db_block]
  set wires [dict create]
  foreach net_name {VSS VDD VDDH} {
    set net [$block findNet $net_name]
    if {$net eq "NULL"} {
      error "the block has no net $net_name, so global_connect has not run"
    }
    $net setSpecial
    dict set wires $net_name [odb::dbSWire_create $net ROUTED]
  }
  return $wires
}

# Draw each row's VDDH stripe on Metal2
# The cells' stripes meet at every abutment, but the special wire makes the
# row one shape, as pdngen does for the Metal1 rails, and joins the TAP
# columns before any other cell is placed.
proc hustle::row_wires {wires} {
  variable stripe_low
  variable stripe_high
  set metal2 [[ord::get_db_tech] findLayer Metal2]
  set half [dbu [expr {($stripe_high - $stripe_low) / 2}]]
  set rows [rows]
  foreach row $rows y [dict get [supply_lines] VDDH] {
    set box [$row getBBox]
    odb::dbSBox_create [dict get $wires VDDH] $metal2 [$box xMin] [expr {$y - $half}] \
      [$box xMax] [expr {$y + $half}] FOLLOWPIN
  }
}

# Strap the supplies on Metal4 over every TAP column
# VSS and VDD are strapped beside VDDH, because each row's rail is otherwise
# an island that check_power_grid refuses (PSM-0069).
proc hustle::straps {wires columns} {
  variable straps
  if {[llength $columns] == 0} {
    error "no TAP column is given for the straps"
  }
  set metal4 [[ord::get_db_tech] findLayer Metal4]
  set stacks [via_stacks]
  set lines [supply_lines]
  lassign [row_span] bottom top
  set spans [dict create]
  foreach x $columns {
    dict for {net_name strap} $straps {
      lassign $strap offset width
      set centre [expr {$x + $offset}]
      set left [expr {$centre - $width / 2}]
      set right [expr {$centre + $width / 2}]
      set wire [dict get $wires $net_name]
      odb::dbSBox_create $wire $metal4 [dbu $left] $bottom [dbu $right] $top STRIPE
      foreach y [dict get $lines $net_name] {
        foreach via [dict get $stacks $net_name] {
          odb::dbSBox_create $wire $via [dbu $centre] $y STRIPE
        }
      }
      dict lappend spans $net_name [list $left $right]
    }
  }
  return $spans
}

# Check that every strap lies over a TAP in every row
proc hustle::check_straps {spans {tap_master TAP}} {
  set block [ord::get_db_block]
  foreach row [rows] {
    set taps {}
    foreach inst [$block getInsts] {
      set box [$inst getBBox]
      if {[[$inst getMaster] getName] eq $tap_master && [$box yMin] == [[$row getBBox] yMin]} {
        lappend taps [list [$box xMin] [$box xMax]]
      }
    }
    dict for {net_name net_spans} $spans {
      foreach span $net_spans {
        lassign $span left right
        set covered 0
        foreach tap $taps {
          if {[lindex $tap 0] <= [dbu $left] && [lindex $tap 1] >= [dbu $right]} {
            set covered 1
          }
        }
        if {!$covered} {
          error [format "the %s strap at %.2f um crosses %s off a %s" $net_name $left [$row getName] $tap_master]
        }
      }
    }
  }
}

# Pin each supply at the top of its straps
proc hustle::supply_pins {spans} {
  variable pin_height
  set block [ord::get_db_block]
  set metal4 [[ord::get_db_tech] findLayer Metal4]
  set top [lindex [row_span] 1]
  foreach net_name {VSS VDD VDDH} {
    set net [$block findNet $net_name]
    set bterm [$block findBTerm $net_name]
    if {$bterm eq "NULL"} {
      set bterm [odb::dbBTerm_create $net $net_name]
    }
    $bterm setIoType INOUT
    $bterm setSigType [$net getSigType]
    $bterm setSpecial
    foreach span [dict get $spans $net_name] {
      lassign $span left right
      set pin [odb::dbBPin_create $bterm]
      odb::dbBox_create $pin $metal4 [dbu $left] [expr {$top - [dbu $pin_height]}] [dbu $right] $top
      $pin setPlacementStatus FIRM
    }
  }
}

# Draw the VDDH row wires, the straps and the supply pins
proc hustle::power_grid {columns {tap_master TAP}} {
  set wires [supply_wires]
  row_wires $wires
  set spans [straps $wires $columns]
  check_straps $spans $tap_master
  supply_pins $spans
  return $spans
}

# Check that every supply shape and pin is connected
proc hustle::check_grid {{nets {VSS VDD VDDH}}} {
  foreach net_name $nets {
    if {[catch {tee -variable log [list check_power_grid -net $net_name]} message]} {
      error "check_power_grid finds $net_name unconnected ($message)"
    }
    if {![string match "*All shapes on net $net_name are connected*" $log]} {
      error "check_power_grid does not say that every shape of $net_name is connected"
    }
  }
}

# Give the space classes of a layer, each {width space} in um
proc hustle::layer_spaces {spaces layer} {
  if {[catch {dict exists $spaces $layer} known]} {
    error "the spaces '$spaces' are no list of layers and their classes"
  }
  if {!$known} {
    error "no space is given for $layer"
  }
  set classes [dict get $spaces $layer]
  set widest -1
  foreach class $classes {
    if {[catch {llength $class} count] || $count != 2
        || ![string is double -strict [lindex $class 0]] || ![string is double -strict [lindex $class 1]]
        || [lindex $class 0] <= $widest || [lindex $class 1] <= 0} {
      error "the spaces of $layer are '$classes', not classes of rising width and positive space in um"
    }
    set widest [lindex $class 0]
  }
  if {$widest < 0} {
    error "the spaces of $layer are '$classes', not classes of rising width and positive space in um"
  }
  return $classes
}

# Give the space that two shapes on one layer ask, in um
# A pair asks the space of the widest class that either shape is wider than. The
# parallel run is left out, so a short run beside a wide shape asks the wide
# space too, which is stricter than the kit's Mn.e.
proc hustle::required_space {classes first second} {
  set width 0
  foreach shape [list $first $second] {
    lassign $shape - left bottom right top
    set width [expr {max($width, min($right - $left, $top - $bottom))}]
  }
  set space {}
  foreach class $classes {
    lassign $class class_width class_space
    if {$space eq "" || $width > [dbu $class_width]} {
      set space $class_space
    }
  }
  return $space
}

# Give the distance between two shapes, in database units, 0 where they touch or overlap
proc hustle::gap {first second} {
  lassign $first - left1 bottom1 right1 top1
  lassign $second - left2 bottom2 right2 top2
  set dx [expr {max(0, $left2 - $right1, $left1 - $right2)}]
  set dy [expr {max(0, $bottom2 - $top1, $bottom1 - $top2)}]
  return [expr {hypot($dx, $dy)}]
}

# Check that two shapes on one layer keep the layer's space, and give their gap in um
proc hustle::keep_space {spaces first second} {
  set layer [lindex $first 0]
  set space [required_space [layer_spaces $spaces $layer] $first $second]
  lassign $first - left1 bottom1 right1 top1
  lassign $second - left2 bottom2 right2 top2
  if {min($right1, $right2) > max($left1, $left2) && min($top1, $top2) > max($bottom1, $bottom2)} {
    error "overlaps it on $layer"
  }
  set gap [gap $first $second]
  if {$gap < [dbu $space]} {
    error [format "is %.3f um from it on %s, where %s asks %.3f um" [um $gap] $layer $layer $space]
  }
  return [um $gap]
}

# Give the straps and every shape of their via stacks, each {net layer left bottom right top}
proc hustle::strap_shapes {{nets {VSS VDD VDDH}}} {
  set block [ord::get_db_block]
  set shapes {}
  foreach net_name $nets {
    set net [$block findNet $net_name]
    if {$net eq "NULL"} {
      continue
    }
    foreach wire [$net getSWires] {
      foreach box [$wire getWires] {
        if {[$box getWireShapeType] ne "STRIPE"} {
          continue
        }
        if {[$box isVia]} {
          set via [$box getBlockVia]
          if {$via eq "NULL"} {
            set via [$box getTechVia]
          }
          lassign [$box getViaXY] x y
          foreach part [$via getBoxes] {
            lappend shapes [list $net_name [[$part getTechLayer] getName] [expr {$x + [$part xMin]}] \
              [expr {$y + [$part yMin]}] [expr {$x + [$part xMax]}] [expr {$y + [$part yMax]}]]
          }
        } else {
          lappend shapes [list $net_name [[$box getTechLayer] getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
        }
      }
    }
  }
  return $shapes
}

# Give an instance's obstructions where it is placed, each {layer left bottom right top}
proc hustle::obstructions {inst} {
  set master [$inst getMaster]
  set box [$inst getBBox]
  set x [$box xMin]
  set y [$box yMin]
  set width [$master getWidth]
  set height [$master getHeight]
  set orient [$inst getOrient]
  if {$orient ni {R0 MX MY R180}} {
    error "[$inst getName] is turned $orient, where cells stand R0, MX, MY or R180"
  }
  set shapes {}
  foreach obstruction [$master getObstructions] {
    if {[$obstruction isVia]} {
      error "[$master getName] has a via among its obstructions, which the clearance check cannot read"
    }
    set left [$obstruction xMin]
    set right [$obstruction xMax]
    set bottom [$obstruction yMin]
    set top [$obstruction yMax]
    if {$orient in {MY R180}} {
      lassign [list [expr {$width - $right}] [expr {$width - $left}]] left right
    }
    if {$orient in {MX R180}} {
      lassign [list [expr {$height - $top}] [expr {$height - $bottom}]] bottom top
    }
    lappend shapes [list [[$obstruction getTechLayer] getName] \
      [expr {$x + $left}] [expr {$y + $bottom}] [expr {$x + $right}] [expr {$y + $top}]]
  }
  return $shapes
}

# Check that every strap shape keeps clear of the cells
# Every strap shape keeps its layer's space from every obstruction of every
# cell, TAP included, and overlaps no cell but a TAP. spaces gives each layer's
# classes, {width space} in um, from the kit's rules.
proc hustle::check_clearance {spaces {tap_master TAP}} {
  set block [ord::get_db_block]
  set shapes [strap_shapes]
  if {[llength $shapes] == 0} {
    error "the block has no strap shapes"
  }

  # Sort the strap shapes and obstructions by layer
  set straps [dict create]
  foreach shape $shapes {
    layer_spaces $spaces [lindex $shape 1]
    dict lappend straps [lrange $shape 0 1] $shape
  }
  set blocked [dict create]
  foreach inst [$block getInsts] {
    foreach obstruction [obstructions $inst] {
      layer_spaces $spaces [lindex $obstruction 0]
      dict lappend blocked [lindex $obstruction 0] [list $obstruction [[$inst getMaster] getName] [$inst getName]]
    }
  }

  # Keep each layer's space from the obstructions
  foreach key [lsort -index 1 [lsort [dict keys $straps]]] {
    lassign $key net_name layer
    set nearest {}
    set layer_blocked [expr {[dict exists $blocked $layer] ? [dict get $blocked $layer] : {}}]
    foreach shape [dict get $straps $key] {
      set strap [lrange $shape 1 end]
      foreach entry $layer_blocked {
        lassign $entry obstruction master_name inst_name
        if {[catch {keep_space $spaces $strap $obstruction} gap]} {
          error [format "the %s strap's %s shape at %.3f to %.3f um %s, an obstruction of %s %s" \
            $net_name $layer [um [lindex $strap 1]] [um [lindex $strap 3]] $gap $master_name $inst_name]
        }
        if {$nearest eq "" || $gap < [lindex $nearest 0]} {
          set nearest [list $gap $master_name $inst_name \
            [required_space [layer_spaces $spaces $layer] $strap $obstruction]]
        }
      }
    }
    set count [llength [dict get $straps $key]]
    if {$nearest eq ""} {
      puts "clearance: $net_name on $layer, $count shapes, no obstruction"
    } else {
      lassign $nearest gap master_name inst_name space
      puts [format "clearance: %s on %s, %d shapes against %d obstructions, nearest %.3f um from %s %s, asks %.3f um" \
        $net_name $layer $count [llength $layer_blocked] $gap $master_name $inst_name $space]
    }
  }

  # Keep every strap shape off the cells but the TAPs
  set cells 0
  foreach inst [$block getInsts] {
    set master_name [[$inst getMaster] getName]
    if {$master_name eq $tap_master} {
      continue
    }
    incr cells
    set box [$inst getBBox]
    foreach shape $shapes {
      lassign $shape net_name layer left bottom right top
      if {min($right, [$box xMax]) > max($left, [$box xMin]) && min($top, [$box yMax]) > max($bottom, [$box yMin])} {
        error [format "the %s strap's %s shape at %.3f to %.3f um overlaps %s %s" \
          $net_name $layer [um $left] [um $right] $master_name [$inst getName]]
      }
    }
  }
  puts "clearance: [llength $shapes] strap shapes, none over any of $cells cells but the ${tap_master}s"
}
