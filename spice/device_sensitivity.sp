* sensitivities of {device}, W {w_um} um, L {l_um} um, one nominal instance
* ---------------------------------------------------------------------------
*  device_sensitivity.sp   handle steps on one nominal instance
* ---------------------------------------------------------------------------

{kit_models}

.option   scale=1e-6
.temp     {temp_c}

* bias sources
vdrain    d    0    0
vgate     g    0    0
vbody     b    0    0

* device under test
{instance}

.control
set       numdgt=12
{control}
.endc
.end
