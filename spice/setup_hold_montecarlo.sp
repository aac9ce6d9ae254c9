* setup and hold Monte Carlo of {cell} at {corner}, CLK slew {related_ns} ns, D slew {constrained_ns} ns, {copies} copies
* ---------------------------------------------------------------------------
*  setup_hold_montecarlo.sp  setup and hold of many flip-flop copies
* ---------------------------------------------------------------------------

.option scale=1e-6 {seed_option}
.option reltol=1e-5 {options}
.lib      {kit_models} {section}
.temp     {temp_c}

{cell_subckt}

* supplies
vpwr      vpwr   0   {vdd}
vgnd      vgnd   0   0

* shared clock and time grid, set again before each transient
vclk      clk    0   pwl(0 0 1n 0)
vgrid     grid   0   pwl(0 0 1n 0)
rgrid     grid   0   1k

* copies, each with its own data source and offset
{instances}

.end
