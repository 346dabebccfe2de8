# HUSTLE supply grid on missing inputs

proc expect {command} {
  if {[catch {uplevel 1 $command} message]} {
    puts "refused: $message"
  } else {
    puts "accepted: $command"
  }
}

source $::env(HUSTLE_POWER)
read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
read_lef $::env(BLOCK_LEF)/hustle_site.lef
foreach lef [lsort [glob -directory $::env(BLOCK_LEF) *.lef]] {
  if {[file tail $lef] ne "hustle_site.lef"} {
    read_lef $lef
  }
}
read_verilog $::env(BLOCK_NETLIST)
link_design hustle_block

# Ask for TAP columns before any row exists
expect {hustle::tap_columns TAP}

# Ask for TAP columns in rows without a TAP
initialize_floorplan -site HustleSite -die_area {0 0 72.96 73.92} -core_area {2.40 9.24 70.56 64.68}
expect {hustle::tap_columns TAP}

# Open the supply wires before global_connect
place_endcaps -left_edge TAP -right_edge TAP
expect {hustle::tap_columns TAP}
expect hustle::supply_wires

# Strap no column
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VDDH -pin_pattern {^VDDH$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
expect {hustle::straps [hustle::supply_wires] {}}

# Add a row turned upside down
set block [ord::get_db_block]
odb::dbRow_create $block ROW_TURNED [[lindex [$block getRows] 0] getSite] 2400 64680 R180 HORIZONTAL 10 480
expect hustle::supply_lines

# Check the clearance of a block without straps
expect {hustle::check_clearance {Metal4 {{0 1}}}}
