* setup and hold of {cell} at {corner}, CLK slew {related_ns} ns, D slew {constrained_ns} ns
* ---------------------------------------------------------------------------
*  constraint.sp           setup and hold bench of a flip-flop
* ---------------------------------------------------------------------------

.option scale=1e-6
.option reltol=1e-5 {options}
.lib      {kit_models} {section}
.temp     {temp_c}

{cell_subckt}

* supplies
vpwr      vpwr   0   {vdd}
vgnd      vgnd   0   0

* stimulus, set again before each transient
vclk      clk    0   pwl(0 0 1n 0)
vd        d      0   pwl(0 0 1n 0)
vgrid     grid   0   pwl(0 0 1n 0)
rgrid     grid   0   1k

* devices under test
{instances}

.end
