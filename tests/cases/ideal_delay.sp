* ideal delay of {cell}, slew {slew_ns} ns, load {load_ff} fF
* ---------------------------------------------------------------------------
*  ideal_delay.sp          delay bench of a cell of ideal parts
* ---------------------------------------------------------------------------

.option reltol=1e-4

{cell_subckt}

* supplies
vpwr      vpwr   0   {vdd}
vgnd      vgnd   0   0

* stimulus
vclk      clk    0   pwl({clock_pwl})

* device under test
{instance}
cload0    q0     0   {load_ff}f

.control
tran {step_ns}n {stop_ns}n 0 {step_ns}n
meas tran cell_rise trig v(clk) val={half} rise=1 targ v(q0) val={half} rise=1
meas tran cell_fall trig v(clk) val={half} fall=1 targ v(q0) val={half} fall=1
quit
.endc
.end
