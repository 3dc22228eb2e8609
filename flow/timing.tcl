# LOAD
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# The SDC carries the derate for the flow's own repair. It is set again here, so the slack read
# below has it whatever the SDC says.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

# REPORTS
puts "== units"
report_units

puts "== setup"
report_checks -path_delay max -group_path_count 3 -digits 3

puts "== hold"
report_checks -path_delay min -group_path_count 3 -digits 3

puts "== checks"
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 3

puts "== pulse width"
report_check_types -min_pulse_width -digits 3

puts "== open nets"
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] ne "SIGNAL" } {
    continue
  }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins > 1 && [$net getWire] eq "NULL" } {
    puts "open [$net getName]"
  }
}

# Missing input and output delays are left out on purpose: test, lim_lo, lim_hi and short_if
# carry exceptions in place of them.
puts "== setup check"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

puts "== end"
