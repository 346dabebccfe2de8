# HUSTLE block extraction

proc setting {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return $::env($name)
  }
  return $default
}

proc fail {message} {
  puts "extract: FAIL $message"
  exit 1
}

set pdk_root [setting PDK_ROOT /opt/pdk]
set out_dir [setting BLOCK_OUT build/block]
set design hustle_block
set rules $pdk_root/ihp-sg13g2/libs.tech/librelane/openrcx/IHP_rcx_patterns.rules
set spef $out_dir/$design.spef

# Check the inputs
file delete -force $spef
foreach input [list $out_dir/$design.odb $rules] {
  if {![file isfile $input]} {
    fail "$input is missing"
  }
}

# Read the routed block
puts "extract: reading $out_dir/$design.odb"
read_db $out_dir/$design.odb

# Extract the signal wires
# The rules hold one model (DensityModel 0), so one process corner serves
# both timing corners.
puts "extract: OpenRCX with $rules"
define_process_corner -ext_model_index 0 rules
tee -variable rcx_log [list extract_parasitics -ext_model_file $rules]
if {[regexp {\[(WARNING|ERROR)[^\]]*\][^\n]*} $rcx_log message]} {
  fail "OpenRCX reported $message"
}

# Write the parasitics
write_spef $spef
if {![file isfile $spef]} {
  fail "no SPEF was written to $spef"
}
set channel [open $spef]
set nets [regexp -all -line {^\*D_NET } [read $channel]]
close $channel
if {$nets == 0} {
  fail "$spef holds no net"
}
puts "extract: $nets nets written to $spef"
