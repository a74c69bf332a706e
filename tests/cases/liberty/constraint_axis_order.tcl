read_liberty $::env(ADKIN_LIB)
puts "LIBRARY READ"
read_verilog $::env(ADKIN_NETLIST)
link_design top

create_clock -name clk -period 1000 [get_ports CLK]
# An ideal clock reaches the flop with the set_clock_transition slew (0 by default) and
# ignores the CLK port transition, so the clock is propagated.
set_propagated_clock [get_clocks clk]
set_input_delay 0 -clock clk [get_ports D]

# ONE REPORT PER SLEW PAIR AND D EDGE
foreach {d_slew clk_slew} $::env(ADKIN_SLEWS) {
  set_input_transition $d_slew [get_ports D]
  set_input_transition $clk_slew [get_ports CLK]
  foreach edge {rise fall} {
    puts "CASE $d_slew $clk_slew $edge"
    report_checks -path_delay max -${edge}_to flop/D -fields {slew} -format full_clock_expanded -digits 3
  }
}
