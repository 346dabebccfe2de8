# HUSTLE clearance of shape pairs

source $::env(HUSTLE_POWER)
read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef

# Judge each pair, given in um
foreach case $::env(HUSTLE_PAIRS) {
  lassign $case label spaces first second
  set shapes [lmap shape [list $first $second] {
    concat [lindex $shape 0] [lmap value [lrange $shape 1 end] {hustle::dbu $value}]
  }]
  if {[catch {hustle::keep_space $spaces {*}$shapes} answer]} {
    puts "$label: refused: $answer"
  } else {
    puts [format "%s: clear at %.3f um" $label $answer]
  }
}
