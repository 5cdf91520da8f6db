# Correlator timing at the slow and fast corners

set results $::env(FLOW_RESULTS)
set platform $::env(PLATFORM_DIR)

# Routed design and both library corners
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)

# Slack at each corner with the derate of the SDC
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    set paths [find_timing_paths -path_delay $delay -scenes $corner -group_path_count 1]
    if {[llength $paths] == 0} {
      puts "sta: no $check path at $corner"
      exit 1
    }
    foreach path $paths {
      puts "sta: ${check}_slack_${corner}_ns [get_property $path slack] [get_full_name [get_property $path endpoint]]"
    }
  }
}

# Time one register-to-register path with and without the derate
# Its arrival holds only cell and net delays from the clock port on, so the ratio of
# the two arrivals is the late derate in effect.
set paths [find_timing_paths -from [all_registers -clock_pins] -to [all_registers -data_pins] \
  -path_delay max -scenes slow -group_path_count 1]
if {[llength $paths] == 0} {
  puts "sta: no register-to-register path"
  exit 1
}
proc path_arrival {path_end} {
  set points [get_property $path_end points]
  return [get_property [lindex $points end] arrival]
}
set path [lindex $paths 0]
set points [get_property $path points]
set start [get_full_name [get_property [lindex $points 0] pin]]
set end [get_full_name [get_property [lindex $points end] pin]]
puts "sta: derate_path $start $end"
puts "sta: arrival_derated_ns [path_arrival $path]"
unset_timing_derate
set plain [find_timing_paths -from [get_pins $start] -to [get_pins $end] -path_delay max -scenes slow]
if {[llength $plain] != 1} {
  puts "sta: the path without derate was not found"
  exit 1
}
puts "sta: arrival_plain_ns [path_arrival [lindex $plain 0]]"
exit 0
