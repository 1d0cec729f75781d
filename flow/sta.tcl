# ============================================================================
# sta.tcl: one-corner timing of the routed controller
# ============================================================================
# env: STA_LIB (one Liberty), STA_RESULTS (ORFS results), STA_SDC
read_liberty $::env(STA_LIB)
read_db $::env(STA_RESULTS)/6_final.odb
read_sdc $::env(STA_SDC)
read_spef $::env(STA_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

proc figure {name value} { puts [format "%s = %.4f" $name $value] }

# ---- Parasitics: every driver of a net annotated (CTS's clkload cells drive none)
sta::with_output_to_variable ann { report_parasitic_annotation -report_unannotated }
if {![regexp {Found (\d+) unannotated drivers\.\n(.*?)Found (\d+) partially} $ann -> n pins part]
    || $part != 0} {
  error "no parasitic annotation report, or partly annotated drivers"
}
foreach pin $pins {
  if {[get_nets -quiet -of_objects [get_pins $pin]] ni {"" NULL}} {
    error "SPEF leaves $pin unannotated"
  }
}

# ---- Slack, every path group (ports, registers, bounds, recovery) -----------
figure setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]
figure hold_slack_ns  [sta::format_time [sta::worst_slack_cmd min] 4]

# ---- CLKC -> comparator -> OUTP/OUTN -> capture (second review, case 2) -------
foreach {kind edge} {min fall max rise} {
  set paths [find_timing_paths -from [get_ports {OUTP OUTN}] -path_delay $kind]
  if {[llength $paths] == 0} { error "no $kind path from OUTP/OUTN" }
  set slack [get_property [lindex $paths 0] slack]  ;# before the report frees it
  sta::with_output_to_variable rpt [list report_checks \
    -from [get_ports {OUTP OUTN}] -path_delay $kind -format full_clock]
  puts $rpt
  if {![regexp {([-0-9.]+)\s+[-0-9.]+\s+clock network delay} $rpt -> lat]} {
    error "no CLKC latency in the $kind report"
  }
  figure outpn_${kind}_slack_ns $slack
  figure clkc_${edge}_latency_ns $lat
}

# ---- Mixed outputs: one xor2/xnor2 of two flops, at most a buffer between ----
set block [ord::get_db_block]
proc driver {net} {
  foreach it [$net getITerms] { if {[$it isOutputSignal]} { return $it } }
  return ""
}
proc master {it} { return [[[$it getInst] getMaster] getName] }
proc past_buffer {it} {                          ;# one buffer stage at most
  if {$it ne "" && [string match sg13g2_buf_* [master $it]]} {
    return [driver [[[$it getInst] findITerm A] getNet]]
  }
  return $it
}
set single 0
foreach port {TRACK TOPSW SHARE CLEAR CLKC EN DSH} {
  set x [past_buffer [driver [[$block findBTerm $port] getNet]]]
  if {$x eq "" || ![regexp {^sg13g2_x(n)?or2_} [master $x]]} {
    puts "xor check: $port is not driven by an xor2/xnor2"
    continue
  }
  set flops 0
  foreach pin {A B} {
    set q [past_buffer [driver [[[$x getInst] findITerm $pin] getNet]]]
    if {$q ne "" && [string match sg13g2_dfrbp* [master $q]]} { incr flops }
  }
  if {$flops != 2} {
    puts "xor check: $port: [[$x getInst] getName] has logic between it and its flops"
    continue
  }
  incr single
}
puts "xor_outputs_single = $single"
