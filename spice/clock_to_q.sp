* clock-to-Q of {cell} at {corner}, slew {slew_ns} ns, {copies} copies
* ---------------------------------------------------------------------------
*  clock_to_q.sp           clock-to-Q bench of a flip-flop
* ---------------------------------------------------------------------------

.option scale=1e-6 {seed_option}
.option reltol=1e-4 {options}
.lib      {kit_models} {section}
.temp     {temp_c}

{cell_subckt}

* supplies
vpwr      vpwr   0   {vdd}
vgnd      vgnd   0   0

* stimulus
vclk      clk    0   pwl({clock_pwl})
vd        d      0   pwl({data_pwl})
{grid}

* devices under test
{instances}

.control
{control}
quit
.endc
.end
