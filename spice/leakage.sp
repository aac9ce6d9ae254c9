* leakage of {cell} at {corner}, {purpose}, {copies} states
* ---------------------------------------------------------------------------
*  leakage.sp              supply power of a cell in its stable states
* ---------------------------------------------------------------------------

.option scale=1e-6
.option reltol=1e-4 {options}
.lib      {kit_models} {section}
.temp     {temp_c}

{cell_subckt}

* ground, and a supply, a clock and a data source for each state
vgnd      vgnd   0   0
{sources}

* devices under test, output open
{instances}
{nodesets}

.control
{control}
quit
.endc
.end
