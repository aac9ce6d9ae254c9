* handle check of {device}, W {w_um} um, L {l_um} um, kit draws fixed at one sigma
* ---------------------------------------------------------------------------
*  device_handles.sp       parameter handles against the kit's fixed draws
* ---------------------------------------------------------------------------

{kit_models}

* copies of the kit subcircuit, each with one draw fixed
{copies}

.option   scale=1e-6
.temp     {temp_c}

* bias sources
vdrain    d    0    0
vgate     g    0    0
vbody     b    0    0

* nominal, kit copies and stepped handles
{lines}

.control
set       numdgt=12
{control}
.endc
.end
