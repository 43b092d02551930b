# Slack of the routed decoder at the slow and fast corners, read by decoder/flow.py
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIBERTY)
read_liberty -corner fast $::env(FAST_LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(DECODER_SDC)

# one extraction for both corners
read_spef -corner slow $::env(RESULTS)/6_final.spef
read_spef -corner fast $::env(RESULTS)/6_final.spef

# every port timed
proc timed_ports {ports direction} {
  set count 0
  foreach port $ports {
    set timed 1
    foreach delay {max min} {
      if {[llength [find_timing_paths $direction $port -path_delay $delay]] == 0} {
        set timed 0
      }
    }
    if {$timed} {
      incr count
    } else {
      puts "untimed [get_full_name $port]"
    }
  }
  return $count
}

set inputs [all_inputs]
set outputs [all_outputs]
puts "ports inputs [llength $inputs] outputs [llength $outputs]"
puts "timed inputs [timed_ports $inputs -from] outputs [timed_ports $outputs -to]"

foreach corner {slow fast} {
  puts "slack $corner setup [worst_slack -corner $corner -max]"
  puts "slack $corner hold [worst_slack -corner $corner -min]"
}
