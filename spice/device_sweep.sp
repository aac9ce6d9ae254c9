* nominal gate sweep of {device}, W {w_um} um, L {l_um} um, drain {drain_v} V
* ---------------------------------------------------------------------------
*  device_sweep.sp         nominal gate sweep for the bias levels
* ---------------------------------------------------------------------------

{kit_models}

.option   scale=1e-6
.temp     {temp_c}

* bias sources
vdrain    d    0    {drain_v}
vgate     g    0    0
vbody     b    0    0

* device under test
{instance}

.save     {saves}

.control
set       numdgt=12
{control}
.endc
.end
