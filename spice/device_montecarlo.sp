* kit mismatch Monte Carlo of {device}, W {w_um} um, L {l_um} um, {instances} instances, seed {seed}
* ---------------------------------------------------------------------------
*  device_montecarlo.sp    kit mismatch Monte Carlo of one geometry
* ---------------------------------------------------------------------------

{kit_models}

.option   scale=1e-6    seed={seed}
.temp     {temp_c}

* bias sources
vdrain    d    0    0
vgate     g    0    0
vbody     b    0    0

* instances, each with its own draws
{lines}

{saves}

.control
set       numdgt=12
{control}
.endc
.end
