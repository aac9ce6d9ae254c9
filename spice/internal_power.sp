* internal energy of {cell} at {corner}, input slew {slew_ns} ns, {copies} loads
* ---------------------------------------------------------------------------
*  internal_power.sp       supply energy of each clock and data event
* ---------------------------------------------------------------------------

.option scale=1e-6
.option reltol=1e-4 trtol=1
.lib      {kit_models} {section}
.temp     {temp_c}

{cell_subckt}

* ground, and a supply for each copy
vgnd      vgnd   0   0
{supplies}

* stimulus shared by every copy
vclk      clk    0   pwl({clock_pwl})
vd        d      0   pwl({data_pwl})

* devices under test, one load each
{instances}

.control
tran {step_ns}n {stop_ns}n 0 {max_step_ns}n
{measures}
quit
.endc
.end
