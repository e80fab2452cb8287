# worst slack at each corner, beside the stock report's worst over both
set filename $::env(REPORTS_DIR)/6_finish.rpt
set stream [open $filename a]

proc section {stream title} {
  puts $stream "\n=========================================================================="
  puts $stream "finish $title"
  puts $stream "--------------------------------------------------------------------------"
}

foreach corner $::env(CORNERS) {
  section $stream "report_worst_slack $corner"
  foreach side {max min} {
    puts $stream [format "worst slack %s %.4f" $side [sta::worst_slack -corner $corner -$side]]
  }
}

# register data pins that a port reaches through wires and combinational cells
proc first_flops {port} {
  set data {}
  foreach pin [all_registers -data_pins] { dict set data $pin 1 }
  set found {}
  set front [list [sta::get_port_pin $port]]
  while {[llength $front]} {
    set next {}
    foreach pin $front {
      foreach vertex [$pin vertices] {
        set edges [$vertex out_edge_iterator]
        while {[$edges has_next]} {
          set edge [$edges next]
          if {[$edge role] ni {wire combinational}} continue
          set to [$edge to_pin]
          if {[dict exists $data $to]} { lappend found $to } else { lappend next $to }
        }
        $edges finish
      }
    }
    set front [lsort -unique $next]
  }
  return [lsort -unique $found]
}

# Latest (max) or earliest (min) arrival in ns of a rise or fall at the pin, launched by the rising edge
# of the clock at the corner; with clock_path, the clock's own arrival. Empty where nothing arrives.
proc pin_arrival {pin corner side transition clock clock_path} {
  set found {}
  set paths [[lindex [$pin vertices] 0] path_iterator $transition $side]
  while {[$paths has_next]} {
    set path [$paths next]
    if {![regexp {^\S+ (\S+) [v^](?:min|max) (\S+) \^( \(clock (?:prop|ideal)\))?} [$path tag] -> at from tree]} continue
    if {$at ne $corner || $from ne $clock || ($tree ne "") != $clock_path} continue
    set time [sta::time_sta_ui [$path arrival]]
    set found [expr {$found eq "" ? $time : [tcl::mathfunc::$side $found $time]}]
  }
  $paths finish
  return $found
}

proc ns {value} {
  if {$value eq ""} { return none }
  return [format %.4f $value]
}

# divider phases at their first flops: data at D and ref_clk at the flop's clock pin
sta::worst_slack_cmd max
foreach corner $::env(CORNERS) {
  section $stream "fb_phase arrival $corner"
  foreach port [get_ports {fb_phase[*]}] {
    set name [get_full_name $port]
    set flops [first_flops $port]
    if {[llength $flops] != 1} {
      puts $stream "$name reaches [llength $flops] register inputs"
      continue
    }
    set data_pin [lindex $flops 0]
    set clock_pin [get_pins -of_objects [get_cells -of_objects $data_pin] -filter "is_clock==1"]
    foreach side {max min} {
      set rise [pin_arrival $data_pin $corner $side rise ref_clk 0]
      set fall [pin_arrival $data_pin $corner $side fall ref_clk 0]
      set clock [pin_arrival $clock_pin $corner $side rise ref_clk 1]
      puts $stream "$name $side rise [ns $rise] fall [ns $fall] clock [ns $clock] at [get_full_name $data_pin]"
    }
  }
}

# antennas of the final layout
section $stream "check_antennas"
puts $stream "antenna violating nets [check_antennas]"

# endpoints that no check reaches
section $stream "check_setup -unconstrained_endpoints"
set endpoints {}
foreach group [sta::check_timing_cmd 0 0 0 0 1 0 0] {
  lappend endpoints {*}[lrange $group 1 end]
}
puts $stream "unconstrained endpoints [llength $endpoints]"
foreach endpoint $endpoints {
  puts $stream $endpoint
}

close $stream
