# HUSTLE block copy with LS_BOOST_X1 beside a TAP column

proc expect {command} {
  if {[catch {uplevel 1 $command} message]} {
    puts "refused: $message"
  } else {
    puts "accepted: [lindex $command 0]"
  }
}

source $::env(HUSTLE_POWER)
read_db $::env(BLOCK_PLACED)
set block [ord::get_db_block]
set db [ord::get_db]
set boost [$db findMaster LS_BOOST_X1]
set tap [$db findMaster TAP]
if {$boost eq "NULL" || $tap eq "NULL"} {
  puts "refused: the placed block holds no LS_BOOST_X1 or TAP master"
  exit 1
}

# Take up the flow's supply wires and pins
foreach net_name {VSS VDD VDDH} {
  set net [$block findNet $net_name]
  foreach wire [$net getSWires] {
    odb::dbSWire_destroy $wire
  }
  set bterm [$block findBTerm $net_name]
  if {$bterm ne "NULL"} {
    foreach pin [$bterm getBPins] {
      odb::dbBPin_destroy $pin
    }
  }
}

# Pick the first TAP column between the row ends
set columns [hustle::tap_columns TAP]
if {[llength $columns] < 3} {
  puts "refused: the block has no TAP column between its row ends"
  exit 1
}
set column [hustle::dbu [lindex $columns 1]]
set boost_width [$boost getWidth]
set tap_width [$tap getWidth]
puts [format "beside: TAP column at %.2f um, LS_BOOST_X1 %.2f um wide" [hustle::um $column] [hustle::um $boost_width]]

# Abut a LS_BOOST_X1 on each side of the column in four rows, once in every flip
set rows [$block getRows]
if {[llength $rows] < 4} {
  puts "refused: the block has [llength $rows] rows, fewer than four"
  exit 1
}
set flips [dict create R0 {R0 R0 MY MY} MX {MX MX R180 R180}]
foreach row [lrange $rows 0 3] index {0 1 2 3} {
  set orient [lindex [dict get $flips [$row getOrient]] $index]
  set bottom [[$row getBBox] yMin]
  foreach side {left right} left [list [expr {$column - $boost_width}] [expr {$column + $tap_width}]] {
    set right [expr {$left + $boost_width}]

    # Clear the sites, but never a TAP
    foreach inst [$block getInsts] {
      set box [$inst getBBox]
      if {[$box yMin] == $bottom && [$box xMax] > $left && [$box xMin] < $right} {
        if {[[$inst getMaster] getName] eq "TAP"} {
          puts "refused: a TAP stands at [hustle::um [$box xMin]] um in [$row getName], where LS_BOOST_X1 goes"
          exit 1
        }
        odb::dbInst_destroy $inst
      }
    }

    set inst [odb::dbInst_create $block $boost "boost_[$row getName]_$side"]
    $inst setOrient $orient
    $inst setLocation $left $bottom
    $inst setPlacementStatus PLACED
    set box [$inst getBBox]
    puts [format "beside: %s %s in %s from %.2f to %.2f um, %s of the column" [$inst getName] $orient \
      [$row getName] [hustle::um [$box xMin]] [hustle::um [$box xMax]] $side]
  }
}

# Draw the row wires, straps and via stacks as the flow does
set wires [hustle::supply_wires]
hustle::row_wires $wires
set spans [hustle::straps $wires $columns]

# Check the straps against the cells
expect {hustle::check_clearance $::env(HUSTLE_SPACES)}
expect {hustle::check_straps $spans}
