# Zevar

Zevar turns the device mismatch of the SkyWater sky130 kit into Liberty
Variation Format (LVF) sigma tables for sequential cells of
sky130_fd_sc_hd. It follows the propagation-of-variance method of Drennan,
*Integrated Circuit Device Mismatch Modeling and Characterization for Analog
Circuit Design* (1999), §3.3 and §5.2.

## 1. Design

The kit's own mismatch Monte Carlo is run on an incomplete 3x3 factorial
design of device geometries. Numerical ngspice sensitivities of drain current
and gm/ID to the process parameters then let a back-propagation-of-variance
(BPV) fit turn the measured electrical variances into process-parameter
variances with a geometry law. The cell stage steps each carried parameter of
each transistor of a cell by one standard deviation in ngspice, and the
propagation sums the variances of the arc into ocv_sigma tables. A
200-sample fixed-seed Monte Carlo of the kit at slew and load points that no
table holds proves the result.

The work runs as five stages with files between them. Table 1 lists the
stages that this release builds.

| Stage | Command | Output |
| --- | --- | --- |
| netlists | `zevar netlists` | netlists/CELL.spice, the C-only extraction of the kit's layout |
| devices | `zevar devices`, `zevar devices-check`, `make devices-check` | build/models/DEVICE.toml, reports/device_fit.md, reports/device_checks.md at the three CI geometries, reports/device_checks_full.md at every held-out geometry with pfet_01v8 |
| cells | `zevar cells`, `zevar propagate` | build/cells/CORNER/CELL.json and CELL.sigma.json |
| liberty | `zevar liberty` | build/candidate/CORNER/CELL.lib with every sigma group, build/liberty/CORNER/CELL.lib with the proved ones |
| proof | `zevar proof`, `zevar proof-compare`, `zevar between`, `zevar verdicts-check` | build/liberty/CORNER/CELL.verdicts.json, CELL.constraint_verdicts.json and CELL.between.json, build/proof/CORNER/CELL.montecarlo.json and CELL.constraint_montecarlo.json, reports/proof_CORNER.md, reports/proof_setup_hold_CORNER.md, reports/between_CELL_CORNER.md |
| use | `make use` | build/use/CORNER/, the register design mapped by Yosys and timed by OpenSTA |

The proof reads the candidate Liberty and writes two verdicts files beside
the library proper, one for the clock-to-Q arc and one for setup and hold. A
sigma group enters the library proper only where a verdict has passed its
present values at every point. Each verdict is keyed by a digest of its
Monte Carlo inputs (netlist, bench, kit files, seeds, point, criterion and
rule), and `zevar verdicts-check` fails on a committed verdict whose key no
longer matches the files on disk. CI simulates clock-to-Q at point A. Point
B and the three setup and hold points run in `make proof`, and CI keeps
their committed verdicts while their keys match. The 24 setup and hold decks
took 5,138 s on six workers in `zevar proof --full` on the working tree that
became commit 4bf1dab, while two other cores ran the cell stage.

`zevar proof --full` also runs the cell stage's own searches at points
between the grid points of the setup, hold and pulse-width tables and
writes them beside the library proper as CELL.between.json, keyed by a
digest of their inputs. `zevar between` runs them alone. `zevar
verdicts-check` holds every committed nominal setup, hold and pulse-width
table to those direct runs, read as OpenSTA reads it, within the larger of
5 % and 2 ps, and fails on a miss, a stale key or a missing point.

The code is laid out by stage in the packages zevar.kit, zevar.devices,
zevar.cells, zevar.liberty, zevar.proof and zevar.use. Each measurement of
the cell stage is a bench in a registry, which names its deck template, its
measurements and the Liberty groups it serves.

A command that meets bad input, such as a configuration key of the wrong
type, a garbled model or a missing ngspice, prints one line naming the file
and the fault and exits with code 2. `zevar --debug` shows the traceback. A
stop by SIGINT or SIGTERM ends every worker and ngspice run, and a rerun
takes up the jobs that had not finished.

Cells are simulated on the extraction of the kit's layout that signoff
simulates too, not on the kit's plain netlist, which has no drain and source
areas. Section 7 of the Zevar method gives the reason and the figures.

`zevar publish` copies the built device models, Liberty files and verdicts
files over the committed ones in models/ and liberty/. The committed files say that they are
generated and by what.

## 2. Scope of this release

This release characterises sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80 (typical
process, 1.80 V, 25 °C): clock rise to Q rise and fall, with nominal delay and
transition tables and their sigma proved at two unseen points, D setup and
hold to CLK rise with their sigma proved at three unseen points, the CLK
minimum pulse width high and low, leakage in each of eight states, the internal
energy of each pin, and the capacitance of CLK and D. The devices are
nfet_01v8, pfet_01v8_hvt and special_nfet_01v8 at 25 °C, with pfet_01v8 in
the full build.

OpenSTA 3.1 looks up constraint sigma under the misspelled group names
ocv_sigma_rise_constraiint and ocv_sigma_fall_constraiint, so it reads this
Liberty's constraint sigma without a warning and does not apply it. The
Liberty keeps Liberty's own names, ocv_sigma_rise_constraint and
ocv_sigma_fall_constraint. Every cell, arc,
corner and study of the plan that is not built yet stands in signoff/pending
with its reason, and `make pending` prints that list.

## 3. Use on a fresh machine

The machine needs ngspice, the sky130A kit under `$PDK_ROOT` (default
/opt/pdk) and Python 3.11. The first command sets up a virtual environment and
runs the main job on its embedded default, dfxtp_1 at tt_025C_1v80, from the
devices up.

```sh
make setup && make run
```

The second command sets up the same environment and runs the tests.

```sh
make setup && make test
```

A run uses one ngspice process a core. `ZEVAR_WORKERS` sets the number of
workers. Results of finished jobs are kept in build/cache, so an interrupted
build resumes where it stopped.

## 4. Sign-off

The project needs the `signoff` command, which judges the written Liberty
against fresh ngspice runs and against the kit's own tables. CI runs
`signoff run signoff/zevar.toml` on the whole configuration. Only a last line
of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that all
that failed is on the pending list, and no release is made while that list
holds a row.

The specification's part of the configuration is signoff/zevar.limits.toml,
an exact copy of the locked file. The project's part, signoff/zevar.toml,
adds the rebuilt views and the planted faults.

## 5. Documents

doc/datasheet.rst gives the library's figures, doc/method.rst the method and
its definitions, and doc/design_review.rst the review table of the plan.

## 6. Use in OpenSTA

OpenSTA times each cell with the last library read that holds a cell of its
name. A design that takes sky130_fd_sc_hd__dfxtp_1 from Zevar and its other
cells from the kit therefore reads the kit's Liberty first and Zevar's after
it. Read the other way round, OpenSTA times dfxtp_1 with the kit's tables and
no sigma, and prints no error. The flow below is the core of sta/use.tcl.

```tcl
read_liberty $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
foreach library [lsort [glob liberty/tt_025C_1v80/*.lib]] { read_liberty $library }
read_verilog build/use/tt_025C_1v80/registers.v
link_design registers

set sta_pocv_mode     normal
set sta_pocv_quantile 3

create_clock -name clk -period 5.0 [get_ports clk]
set_propagated_clock [all_clocks]
set_input_delay      0.0 -clock clk [all_inputs -no_clocks]
set_output_delay     0.0 -clock clk [all_outputs]
set_input_transition 0.07 [all_inputs]
set_load             0.03 [all_outputs]

report_checks -path_delay max -fields {slew capacitance}
report_arrival -report_variance -digits 6 [get_pins _5_/Q]
```

In OpenSTA 3.1.0 `sta_pocv_mode` takes scalar, normal or skew_normal, and
`sta_pocv_quantile` is the number of sigma that a max path adds to its mean
arrival. `report_arrival -report_variance` prints the mean of each edge with
its sigma in brackets.

`make use` maps the register design tests/cases/registers.v with Yosys, its
flip-flops onto Zevar's Liberty and its logic onto the kit's, and times it
with sta/use.tcl. It fails unless every register maps onto a Zevar cell with
no Yosys warning. It fails too unless the clock-to-Q mean and sigma of the
flip-flop that drives the output equal Zevar's tables, interpolated by hand
at the clock slew and load of the path, to the rounding of the printed
values. CI runs it after sign-off. Zevar's dfxtp_1 carries its own setup,
hold and pulse-width groups, so OpenSTA finds every group of the kit's cell
in it. A warning that a group is missing would pass only while that group
stands in signoff/pending. OpenSTA does not apply the constraint sigma, for
the reason given in section 2.
