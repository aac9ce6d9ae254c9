* model playback of {device}, W {w_um} um, L {l_um} um, {instances} instances, seed {seed}
* ---------------------------------------------------------------------------
*  device_playback.sp      fitted mismatch model drawn per instance
* ---------------------------------------------------------------------------

{kit_models}

.option   scale=1e-6
.temp     {temp_c}

* bias sources
vdrain    d    0    0
vgate     g    0    0
vbody     b    0    0

* nominal instances, each moved by its own draw of the fitted model
{lines}

{saves}

.control
set       numdgt=12
{control}
.endc
.end
