# ---------------------------------------------------------------------------
#  use.tcl                 time the register design with Zevar's sigma
# ---------------------------------------------------------------------------
# Run from the project root with `sta -no_init -no_splash -exit sta/use.tcl`
# after `make use` has mapped the design. A caller may set any variable
# below before sourcing this file, as zevar.use.timing does.

proc default {name value} {
  upvar #0 $name variable
  if {![info exists variable]} { set variable $value }
}

# settings
default corner       tt_025C_1v80
default pdk_root     [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
default kit_liberty  $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
default netlist      build/use/$corner/registers.v
default top          registers
default clock_port   clk
default clock_period 5.0
default input_slew   0.07
default output_load  0.03
default digits       6

# OpenSTA times a cell with the last library read that holds a cell of its
# name, so the kit's Liberty is read first and Zevar's after it. Read the
# other way round, dfxtp_1 takes the kit's tables and no sigma, silently.
if {![info exists libraries]} {
  set libraries [concat [list $kit_liberty] [lsort [glob liberty/$corner/*.lib]]]
}

# libraries and design
foreach library $libraries { read_liberty $library }
read_verilog $netlist
link_design $top

# Statistical timing. In OpenSTA 3.1.0 sta_pocv_mode takes scalar, normal or
# skew_normal, and sta_pocv_quantile is the number of sigma that a max path
# adds to its mean arrival and a min path takes from it.
set sta_pocv_mode     normal
set sta_pocv_quantile 3

# units and constraints
set_cmd_units -time ns -capacitance pF
create_clock -name clk -period $clock_period [get_ports $clock_port]
set_propagated_clock [all_clocks]
set_input_delay      0.0 -clock clk [all_inputs -no_clocks]
set_output_delay     0.0 -clock clk [all_outputs]
set_input_transition $input_slew [all_inputs]
set_load             $output_load [all_outputs]

# reports
puts "== units"
report_units
puts "== pocv"
puts "mode $sta_pocv_mode"
puts "quantile $sta_pocv_quantile"
puts "== path"
report_checks -path_delay max -to [all_outputs] -fields {slew capacitance} \
  -format full_clock_expanded -digits $digits
foreach pin [get_pins -of_objects [all_registers -cells] -filter "direction == output"] {
  puts "== arrival [get_full_name $pin]"
  report_arrival -report_variance -digits $digits $pin
}
puts "== end"
