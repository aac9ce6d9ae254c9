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
| devices | `zevar devices`, `zevar devices-check` | build/models/DEVICE.toml, reports/device_fit.md, reports/device_checks.md |
| cells | `zevar cells`, `zevar propagate` | build/cells/CORNER/CELL.json and CELL.sigma.json |
| liberty | `zevar liberty` | build/liberty/CORNER/CELL.lib |
| proof | `zevar proof`, `zevar proof-compare` | build/proof/CORNER/CELL.json, reports/proof_CORNER.md |

Cells are simulated on the extraction of the kit's layout that signoff
simulates too, not on the kit's plain netlist, which has no drain and source
areas. Section 1 of the Zevar method gives the reason and the figures.

`zevar publish` copies the built device models and Liberty files over the
committed ones in models/ and liberty/. The committed files say that they are
generated and by what.

## 2. Scope of this release

This release characterises sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80 (typical
process, 1.80 V, 25 °C), clock rise to Q rise and fall, with nominal delay and
transition tables, their sigma and the capacitance of CLK and D. The devices
are nfet_01v8, pfet_01v8_hvt and special_nfet_01v8 at 25 °C. Every cell, arc,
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
