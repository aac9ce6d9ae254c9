* clock {sense} pulses of {cell} at {corner}, clock slew {slew_ns} ns, {copies} copies
* ---------------------------------------------------------------------------
*  pulse_width.sp          clock pulse width bench of a flip-flop
* ---------------------------------------------------------------------------

.option scale=1e-6
.option reltol=1e-4 trtol=1
.lib      {kit_models} {section}
.temp     {temp_c}

{cell_subckt}

* supplies
vpwr      vpwr   0   {vdd}
vgnd      vgnd   0   0

* stimulus, one data source and a clock of its own for each copy, set again
* before each transient
vd        d      0   pwl({data_pwl})
{clocks}

* devices under test
{instances}

.end
