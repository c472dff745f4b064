read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_RESULTS)/6_final.odb
read_sdc $::env(STA_SDC)
read_spef $::env(STA_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# signal nets that join two or more pins and carry no routed wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins > 1 && [$net getWire] eq "NULL"} {
    puts "unrouted: [$net getName]"
    incr unrouted
  }
}
puts "unrouted nets $unrouted"

# latest and earliest arrival of each listed output after the falling edge that launches it, in ns
if {[info exists ::env(STA_ARRIVALS)]} {
  set fall [lindex [[get_clocks clk] waveform] 1]
  foreach port $::env(STA_ARRIVALS) {
    foreach kind {max min} {
      set path [[find_timing_paths -to [get_ports $port] -path_delay $kind] path]
      puts "arrival $kind $port [format %.3f [expr {([$path arrival] - $fall) * 1e9}]]"
    }
  }
}

# power at the loaded corner, from the transitions a clock period given for every data input,
# and the area of the cells that the flow placed, tap and filler cells left out
if {[info exists ::env(STA_POWER)]} {
  set activity [dict create {*}$::env(STA_POWER)]
  foreach port [all_inputs -no_clocks] {
    if {![dict exists $activity [get_full_name $port]]} {
      error "no activity is given for the input [get_full_name $port]"
    }
  }
  dict for {port value} $activity {
    set_power_activity -input_ports [get_ports $port] -activity $value
  }
  report_power
  puts "total power [lindex [sta::design_power [sta::cmd_scene]] 3] W"

  set block [ord::get_db_block]
  set area 0
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] ni {CORE_WELLTAP CORE_SPACER}} {
      set area [expr {$area + double([$master getWidth]) * [$master getHeight]}]
    }
  }
  puts "cell area [format %.1f [expr {$area / [$block getDbUnitsPerMicron] ** 2}]] um2"
}
