* pin capacitance of {cell} at {corner}, input slew {slew_ns} ns
* ---------------------------------------------------------------------------
*  pin_capacitance.sp      input charge over swing of a cell's pins
* ---------------------------------------------------------------------------

.option scale=1e-6
.option reltol=1e-4 trtol=1
.lib      {kit_models} {section}
.temp     {temp_c}

{cell_subckt}

* supplies
vpwr      vpwr   0   {vdd}
vgnd      vgnd   0   0

* stimulus, each input from its own source
vclk      clk    0   pwl({clock_pwl})
vd        d      0   pwl({data_pwl})

* device under test, output open
{instance}

.control
tran {step_ns}n {stop_ns}n 0 {max_step_ns}n
{measures}
quit
.endc
.end
