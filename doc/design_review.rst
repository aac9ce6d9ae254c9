==========================
Zevar design review table
==========================

1. Purpose
==========

This table keeps every finding of the design review of the Zevar plan with
its failing case, its severity, the fix taken or the reason for none, and the
test or run that covers it. A finding whose part is not built yet names the
release that will cover it, and the part stands in signoff/pending until
then. Findings of later reviews are added in the same form.

2. Findings of the plan's review
================================

Table 1 gives the findings of the review made before any design work.

.. list-table:: Table 1. Findings of the plan's review
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason
     - Covering test or run
   * - DR-1
     - The nfet_01v8 threshold variance carries the kit's geometry factor,
       4.15 at W 0.42 µm and L 0.15 µm, so one area coefficient puts the
       cell geometry's sigma low by up to three times.
     - high
     - The fit has two steps. Variances are fitted per geometry, and a
       geometry law multiplies the base scaling by (1 + a/L)², (1 + b/W)²
       and (1 + c/(WL))², each term kept only when an F-test supports it.
       (0.15, 0.42) is a fitted point and the other cell widths are held
       out.
     - tests/test_bpv.py (F-test just past its threshold), the recovery
       check at every fitted geometry and playback at W 0.64 µm in
       reports/device_checks.md
   * - DR-2
     - The special_nfet_01v8 handles were not the kit's draws, voff had no
       handle, and every cell geometry lay on the fit grid.
     - high
     - Handles are toxe alone, vth0 through delvto and voff, one altermod
       line a parameter, a gate level near threshold, and (L 0.17, W 0.40)
       is held out.
     - The handle check against the kit's own step at 2 % in
       tests/test_device.py and tests/test_device_ngspice.py, and the
       recovery check of all three parameters
   * - DR-3
     - CI overran its budget once constraint sigma was rebuilt with all
       eight parameters of all transistors.
     - high
     - The carry rule, the screening of pairs at the grid corners to 99.5 %
       of the variance with the dropped share reported, both output edges
       in one transient, and a budget measured on two cores.
     - The per-stage counts and times that CI prints, and the screening
       tests in tests/test_cell.py. Constraints come in release 3.
   * - DR-4
     - The constraint criterion had no value for latches, the clock gate
       and removal.
     - high
     - Two constraint modes with each offset classed as captured, violated
       or undecided, and counted window widenings.
     - Release 3 (constraints are not built yet and stand in
       signoff/pending).
   * - DR-5
     - Interpolating sigma overestimates it between grid points, because
       sigma is a root sum of squares.
     - high
     - Sensitivities are simulated at every grid point and interpolated
       linearly onto a refined grid, where the root sum of squares is
       taken. The refined grid halves each interval at its arithmetic
       midpoint (see case 2 of Table 2).
     - The quadrature-surface test in tests/test_propagate.py (error at the
       proof points at most 1 %) and the proof at point A
   * - DR-6
     - Sampling alone fails a correct method at about 5 % of the points
       where sigma exceeds 10 ps.
     - high
     - No change to the bound or the sample count, which are the
       specification's. The 95 % interval is reported with every proof
       row. The paired prediction follows in release 2.
     - reports/proof_tt_025C_1v80.md, and release 2 for the paired
       prediction
   * - DR-7
     - Rebuilt device models could not equal the committed ones.
     - medium
     - Models hold coefficients in a fixed number of significant digits and
       no run data, packages are pinned in requirements.lock, and
       [[rebuilt]] names exactly the three files CI builds.
     - The worker-count test in tests/test_device_ngspice.py and
       [[rebuilt]] in CI
   * - DR-8
     - CI copied the lock from outside the repository.
     - medium
     - The locked file is committed and CI never names a path outside the
       repository.
     - The lock check of ``signoff run`` in CI
   * - DR-9
     - A corner's lib pattern that matches nothing stops ``signoff``.
     - medium
     - An unbuilt corner has no lib in the locked file and stands pending as
       zevar:liberty:CORNER/present.
     - ``signoff run`` in CI
   * - DR-10
     - Committed Liberty files could go stale with CI green.
     - medium
     - Each Liberty file records the digest of its data inputs and of the
       source tree it was built from.
     - tests/test_liberty.py for the digest. The CI check of the digest
       and the stale rows come in release 2.
   * - DR-11
     - Sigma shipped before its proof and its fault.
     - medium
     - This release carries the proof at point A and the sum-of-sigmas
       fault.
     - The [[fault]] entry sum_of_sigmas and ``zevar proof`` in CI
   * - DR-12
     - The budgets rested on multi-threaded ngspice timings.
     - medium
     - Every run folder's .spiceinit sets num_threads=1, and one ngspice
       process runs a worker.
     - The per-stage counts and times that CI prints
   * - DR-13
     - Vfb and tox cannot be told apart over the bias set.
     - high
     - Handles whose squared-sensitivity columns correlate above 0.95 are
       merged into the first before the fit and reported as a
       threshold-equivalent variance. Recovery compares the same sum. A
       member stays apart where an F-test supports fitting it apart at
       every geometry (CF-2 in Table 5).
     - The merge test in tests/test_bpv.py and the correlation table of
       reports/device_fit.md
   * - DR-14
     - Instance l and w cannot serve as handles under the kit's scale
       option.
     - medium
     - ΔL and ΔW are stepped through lint and wint of the instance's model
       copy.
     - The handle check in tests/test_device_ngspice.py

3. Cases of the second review
=============================

A second reading of the plan and the specification, without simulation,
gave four cases. Table 2 gives each with the project's answer.

.. list-table:: Table 2. Cases of the second review
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix or reason
     - Covering test or run
   * - 1
     - Clock-gate hold for a falling GATE under the disturbance mode accepts
       late or cut GCLK pulses, because a correct capture gives a full
       pulse, not a still output.
     - high
     - Not built yet. The rule for dlclkp_2 is kept with the cell: GATE-fall
       hold uses push-out of the GCLK rise and requires GCLK to stay within
       10 % of VDD of the high rail until CLK falls, and GATE-rise hold
       keeps the disturbance mode.
     - Release 4, with its row in signoff/pending
   * - 2
     - Halving the grid in the logarithm puts delay point A (slew 0.035 ns)
       on the refined sigma grid, and halving it arithmetically puts
       constraint point B on it, so the proof would read stored entries and
       not test the interpolation.
     - high
     - Fixed for delays. The refined grid halves each interval at its
       arithmetic midpoint, and delay point B moves to slew 1.25 ns with
       its load 75 % into the last load interval. The proof checks in code
       that each point is off both grids by a tenth of an interval. The
       constraint points (0.35, 0.13) and (1.2, 1.35) ns are taken for
       release 3.
     - tests/test_proof.py (a point on the refined grid fails) and the
       proof at point A
   * - 3
     - One-sigma steps saturate the constraint criterion, or leave it
       without a value in push-out mode, so implicit differentiation
       returns a fraction of the true constraint sensitivity.
     - high
     - Not built yet. Constraint steps will be reduced until both sides give
       a valid criterion and halving the step moves the derivative by less
       than 2 %, and the derivative is then scaled to the full sigma.
     - Release 3, with its row in signoff/pending
   * - 4
     - Fixed seeds make a sampling miss permanent, so a correct method
       loses arcs and blocks every release.
     - high
     - Settled in the plan and built. Every proof row carries the paired
       estimate, sigma_MC times the linear model's sigma under the kit's
       exact variances over its sigma on the copies' own draws, both from
       the proof's own code. The verdict uses the paired estimate where ρ²
       is at least 0.9 and the raw one below, and both stand in the row.
     - tests/test_proof.py (the paired prediction of one copy by hand) and
       the proof at points A and B in reports/proof_tt_025C_1v80.md

4. Findings of the review of release 1's changes
================================================

Release 1 changed the plan in six places. The cell stage, the proof and
sign-off simulate the C-only extraction of the kit's layout, the device fit
screens its response points for linearity, the refined sigma grid halves each
interval at its arithmetic midpoint and delay point B moves, the clock-to-Q
measure pins its time points on a fixed grid, listed misses may stand, and two
weaknesses are known by measurement. Each change was read afresh from the
code, the configuration, the reports, the sign-off configuration, the pending
list and the tests, along the same three lines as the plan's review, which are
ordinary operation, limits with errors and mode changes, and budgets. No fix
below had been made when the review was written, so each finding stood open
with the release that should carry it. The project's answer stands in the
column of the fix or reason.

Table 3 gives the findings. A case called computed comes from the committed
Liberty of dfxtp_1 at tt_025C_1v80, from the kit's model cards or from the
results that the build keeps, with no new simulation. The committed Liberty
is the one made by ``make run`` and ``zevar publish`` at commit fc70c97.

.. list-table:: Table 3. Findings of the review of release 1's changes
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason
     - Covering test or run
   * - RV-1
     - Every ngspice test that simulates dfxtp_1 for the cell stage or the
       proof builds its decks on the kit's plain netlist. The second
       simulation that holds a sensitivity by alter to delvto stepped in
       the netlist steps X18, the clock inverter's nFET there. In the
       extracted netlist that the product simulates, X18 is a
       special_nfet_01v8 pass gate and the clock inverter's nFET is X23, so
       no test steps a transistor of the netlist that the Liberty comes
       from.
     - medium
     - Fixed in release 1. The load, alter, null-step, pin capacitance and
       fine-step checks and the small proof Monte Carlo run on the
       extracted netlist of dfxtp_1, the alter check steps X23, and the
       pin capacitance by hand adds the netlist's own capacitors on the
       pin to the gate oxide. The fine-step check then found RV-8.
     - tests/test_cell_ngspice.py and tests/test_proof_ngspice.py on the
       extracted netlist
   * - RV-2
     - With a netlist pattern set, the Liberty's data inputs hold the digest
       of the committed netlist and drop the kit's cell netlist, and no
       input stands for the layout that the netlist was extracted from. A
       change of the kit's layout view of dfxtp_1 leaves every digest equal
       and CI green, while the committed netlist no longer matches the
       layout.
     - medium
     - Open for release 2, with the stale check of DR-10. The netlist's
       first line records the digest of the layout view it was extracted
       from, and the data inputs compare it with the kit.
     - tests/test_liberty.py (a changed layout digest fails) and the digest
       check in CI
   * - RV-3
     - The linearity screen runs once, at the sigma of the first fit, and
       the second fit is not screened again. Computed from the cached
       linearity and sensitivity results behind reports/device_fit.md
       (``zevar devices`` at commit 57c274d), which give back its row for
       special_nfet_01v8 at W 0.36 µm, L 0.15 µm (16 points dropped,
       greatest kept error +4.49 %). At the second fit's own sigma (voff
       28.8 mV against 25.9 mV in the first fit), gm/ID at Vd 0.9 V,
       Vg 1.094 V, Vb -0.9 V moves from +4.49 % to +5.33 %, and at Vd 0.9 V,
       Vg 1.141 V, Vb -1.8 V from +4.12 % to +4.83 %. Both points lie past
       the 4.5 % bound and both stay in the fit.
     - low
     - Open for release 2. The screen is repeated at the sigma of each new
       fit until the kept points stop changing, with a counted limit past
       which the fit fails. Fitting E to the three-point variance at the
       fitted sigma, so that no point needs dropping, would serve as well.
     - A case in tests/test_device.py where the second fit's sigma moves a
       kept point past the bound, and the screen table of
       reports/device_fit.md
   * - RV-4
     - Computed from the committed Liberty. The proof's room for a copy,
       the grid's half width less one output slew, is 6.5 sigma of
       cell_rise at point A, but 2.0 sigma of cell_rise and 1.9 sigma of
       cell_fall at slew 1.5 ns and load 0.5 fF, and at most 3.3 sigma for
       slews of 0.65 ns and over at loads up to 3.3 fF. A 200-copy Monte
       Carlo at slew 1.5 ns and 0.5 fF leaves about 11 copies outside the
       grid on the fall edge alone and stops. Points A and B are clear of
       this, but a clock-to-Q measure at a slow clock and a light load,
       such as the constraint point B of release 3 (related slew 1.2 ns),
       is not.
     - medium
     - Open for release 3. The half width of the proof's grid takes at
       least 6 times the Liberty sigma at the point, so that a copy leaves
       the grid only past 6 sigma.
     - A case in tests/test_proof.py at slew 1.5 ns and 0.5 fF whose grid
       must hold 6 sigma, and the constraint proof of release 3
   * - RV-5
     - Run with the project's own pending and proof functions on a scratch
       pending list, with no simulation. A row
       plan:proof:tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1/CLK_rise_Q/cell_rise/A
       whose reason holds "-35.0 %" lets a cell_rise miss of -35.0 %
       stand (sigma_POV 5.82 ps against sigma_MC 8.96 ps, whose 95 %
       interval is 8.16 to 9.93 ps), which no sampling explains, and
       ``zevar pending --check`` passes, because its gate pattern names no
       plan:proof key. The plan's §9 has CI fail when an unseen-points
       check stands pending. The figure also counts wherever it appears in
       the reason.
     - medium
     - No change for now, by the project's rules. A quantity whose sigma
       misses leaves the written Liberty and stands by name with its
       measured error, so no sigma that the library still holds has
       missed, and the gate itself is never listed. Whether a miss that
       sampling cannot explain should fail CI outright is taken up with
       the paired prediction of release 2 (case 4 of Table 2). The reason
       text must quote the figure as printed, which the tests hold.
     - tests/test_proof.py and tests/test_pending.py (a listed proof miss
       fails), and the paired prediction of release 2
   * - RV-6
     - Computed from the committed Liberty and
       reports/proof_tt_025C_1v80.md. At point A the 1 ps floor passes any
       rise transition sigma from 0 to 1.646 ps (sigma_MC 0.646 ps) and any
       fall transition sigma from 0 to 1.494 ps (sigma_MC 0.494 ps), so a
       table of zeros passes, and so do 2.5 and 3.0 times the Monte Carlo.
       Of the 169 entries of each transition table, 63 for the rise and 65
       for the fall lie under 1 ps. Release 1 thus ships both transition sigma groups with
       no run that can fail them, which is the case of DR-11 for
       transitions.
     - medium
     - Fixed at point A. Point A moved to 30 % of load interval 4 to 5
       (DR-17), where the tables give a transition sigma of 7.65 ps for the
       rise and 5.76 ps for the fall, so the 10 % bound decides both. Every
       proof row also gives the ratio sigma_POV / sigma_MC, and a ratio
       outside the interval is listed as a finding whatever the verdict.
       The bound and the floor are the specification's and stay.
     - reports/proof_tt_025C_1v80.md by ``make run`` at commit d69a0c7
       (+2.6 % and -6.4 %), tests/test_proof.py (a ratio outside the
       interval on either side), and point B with its row in
       signoff/pending
   * - RV-7
     - Computed by hand from the kit's model card. BSIM4 scales k1 by
       toxe/toxm, so the kit's toxe draw of 1.48 % at W 0.36 µm,
       L 0.15 µm moves k1 (0.907) by 0.0134 V^0.5, and by 0.0129 V^0.5 at
       W 0.39 µm. The model's Nsub gives 0.0125 and 0.0120 V^0.5, 7.0 %
       under at both, so Nsub is the body-effect part of a kit draw. No
       recovery row holds it to the kit, and the propagation takes X1's
       Nsub and Vfb as independent though one toxe draw moves both the same
       way. Taking the toxe part of X1's Vfb as 59 % of its variance, as in
       the kit, cell_fall sigma at slew 0.01 ns and 0.5 fF is 6.32 ps
       against an estimated 6.43 ps, 1.7 % low.
     - low
     - Fixed by the fix of CF-2 in Table 5. The toxe draw of
       special_nfet_01v8 is fitted as tox of its own and recovered against
       the kit's toxe formula, so Nsub is no longer carried and no
       covariance is left to carry.
     - The recovery table of reports/device_checks.md and
       tests/test_device.py (committed models carry only what the kit
       draws)

   * - RV-8
     - Found when RV-1 was fixed, by ``pytest tests/test_cell_ngspice.py``
       at commit 4ef2a29. On the extracted netlist the nominal
       cell_fall on the fixed time grid lies 0.114 ps from a run on 1 ps
       steps at 3.288 fF and about 0.13 ps at 0.5 fF, past the test's
       0.1 ps. cell_rise agrees within 0.001 ps, and steps of 1, 0.5 and
       0.25 ps agree within 0.002 ps, so the grid's spacing around the
       falling output is the likely cause.
     - low
     - Open for release 2. The output window of the time grid gains
       points until the fine-step check holds, with the cost measured.
       The offset is common to both sides of every ±σ step, so the
       sensitivities are not moved by it.
     - The strict xfail of cell_fall in tests/test_cell_ngspice.py
   * - RV-9
     - Run with OpenSTA 3.1.0 on the register design of the use flow,
       mapped by Yosys onto the committed Liberty. OpenSTA times a cell
       with the last library read that holds a cell of its name. With the
       kit's Liberty read after Zevar's, the flip-flop that drives the
       output (clock slew 0.07 ns, load 30 fF) took the kit's clock-to-Q of
       0.484843 ns rising and 0.398317 ns falling with no sigma, where
       Zevar's tables give 0.516769 ns with sigma 10.934 ps and 0.417807 ns
       with sigma 9.286 ps. OpenSTA printed no error, and its warnings were
       the same in either order, so a user who reads the libraries the
       wrong way round loses every Zevar table in silence.
     - high
     - Fixed in repair 2. The use flow reads the kit's Liberty first and
       Zevar's after it, and ``make use`` in CI checks the clock-to-Q mean
       and sigma of both edges of that flip-flop against Zevar's tables
       interpolated by hand, to the rounding of the printed values. The
       Zevar read-me gives the flow and the reason for the order in its
       section 6.
     - test_kit_read_last_times_with_the_kit_tables and
       test_clock_to_q_equals_zevar_tables in tests/test_use.py, and
       ``make use`` in CI

The rest of the changes were checked and found sound. The refined grid and
the proof points sit clear of both grids. Point A lies 0.40 of an interval
from the nearest simulated slew, 0.21 from the nearest refined slew, and 0.30
and 0.40 of an interval from the nearest simulated and refined loads. Point B
lies 0.29 and 0.41 of an interval off in slew and 0.25 and 0.50 off in load.
The constraint points (0.35, 0.13) and (1.2, 1.35) ns of release 3 lie at
least 0.15 of an interval off both constraint grids. The fixed time grid does
pin the time points. One ngspice deck, run for this review with ngspice-45, a
resistor and capacitor beside a 0 V PWL source with corners at 1.23457,
1.31111 and 1.39999 ns, placed a time point on each corner of a source that
never moves. At point A the proof's room of 55.8 ps for cell_rise held the
widest of the 200 copies, which moved 21.8 ps from the Liberty's nominal.

The switch to the extracted netlist widens no limit, because the extracted
netlist is held to 10 % where the plain one was held to 25 %, and the nominal
tables, the sensitivities, the proof and sign-off all simulate the same
netlist. The device-check miss of special_nfet_01v8 gm/ID (-20.7 % at Vd
0.1 V, Vg 1.8 V) is not one of the accuracy gates of the plan's §9, and the
proof at point A passes with it standing. The tox of pfet_01v8_hvt stays out
of the dfxtp_1 Liberty, because none of the 15 pairs kept by the cell
stage's screening is a tox pair. The linearity screen moved the voff recovery
of special_nfet_01v8 from -14.2 % to -5.9 %, but it moved each of its Vfb
recovery rows 0.8 to 0.9 points further down (to -8.6 % at W 0.36 µm,
L 0.18 µm), nfet_01v8 at W 0.42 µm, L 0.15 µm from -0.9 % to -2.8 %, and
the gm/ID playback miss from -20.1 % to -20.7 %. All but that miss stay
inside the 10 % bound.

The budgets hold. In the CI run (``.ci/run`` at commit 2323ba5 on two
cores) the whole job took 1,181 s against the 50 minutes allowed. The
linearity screen cost 5,436 operating points and 4.2 s, the cell stage on
the extracted netlist 494 s, of which the sensitivities took 278 s, and the
proof at point A 179 s for 8 decks and a nominal run. That is about 44 s a
deck against the 23 s of the plan's Table 12 for the plain netlist, so the
cost of point B in release 2 is to be measured before its budget is set.

5. Findings of the plan's review after release 1
================================================

The plan changed after release 1 in its sections on operating conditions,
the proof, peers and use, job control and the layout. One fresh review of
those changes and of the requirements, by reading, gave the five findings of
Table 4, each fixed in the plan. The code faults that the same review found
by reading and rerunning release 1's code stand in Table 5.

.. list-table:: Table 4. Findings of the plan's review after release 1
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason
     - Covering test or run
   * - DR-15
     - A paired verdict whose kit-variance sigma came from the propagation's
       own code would rise with a summed-sigma propagation. At point A
       cell_rise the fault's 20.1 ps would meet a paired estimate of about
       21.0 ps and pass, while the raw error is +124 %.
     - high
     - The paired estimate is computed by the proof's own code from the
       kit's formula at each transistor's W and L read back from ngspice,
       and it is used only where ρ² is at least 0.9. The fault must miss
       under both verdicts.
     - The sum_of_sigmas fault of signoff/zevar.toml. The paired estimate
       and its ρ² column come with release 2 and stand in signoff/pending.
   * - DR-16
     - Path runs on the kit's plain netlists would run 29 to 38 % fast
       against the extracted netlists that the Liberty comes from.
     - high
     - Every cell of a path run comes from ``signoff extract``, as the cell
       stage uses.
     - Path runs of release 6, with their row in signoff/pending
   * - DR-17
     - A transposed sigma table passed every check, because the proof read
       the cell stage's arrays and points A and B lay near the diagonal in
       index space.
     - high
     - The proof reads the candidate Liberty that the writer makes with
       every sigma group, and point A lies at 30 % of load interval 4 to 5,
       31.6 fF on dfxtp_1's grid, where the committed cell_rise sigma reads
       10.5 ps and its transpose 22.4 ps.
     - tests/test_proof.py (a candidate without a group fails, and a
       transposed copy of the committed cell_rise table misses at point A)
   * - DR-18
     - Verdicts lived in build/, which CI starts empty, so a proof run only
       by ``make proof`` would leave no verdict in CI.
     - high
     - Verdicts are committed beside the Liberty, each keyed by a digest of
       its netlist, bench, kit files, seeds, point, criterion and rule, and
       ``zevar verdicts-check`` in CI fails on a key that no longer matches.
     - tests/test_proof.py (a stale or missing verdict fails the check) and
       ``make verdicts-check`` in CI
   * - DR-19
     - Point B and every constraint proof in CI would take the run to 56 to
       82 minutes on two cores.
     - high
     - Point B and every constraint point run in ``make proof`` with
       committed verdicts. The setup proof at point A was measured before
       it could join CI. Its eight decks took 27 to 31 transients each and
       about 60 minutes of one core in ``zevar proof --full`` on the sources
       of commit 350c178, about 30 minutes on two cores, which the budget
       does not hold, so it stays in ``make proof`` as the plan allows.
     - ``.ci/run`` on a clean clone at commit 7c3a0d7 with
       ``taskset -c 0,1`` and two workers, 2,592 s

6. Faults in release 1's code
=============================

Reading release 1's code, rerunning parts of it and trying bad inputs gave
the faults of Table 5, which are findings of the review of release 1. The
first three are fixed here. Each one-line change of the product code in the
lower rows is a plausible bug that the quick tests did not catch, and each
now has a test that fails on the changed copy and passes on the product.

.. list-table:: Table 5. Faults in release 1's code
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason
     - Covering test or run
   * - CF-1
     - The per-geometry fit scaled its covariance by the residual mean
       square, 0.2 to 1e-4, though its weights are already absolute
       sampling variances. Every bias shares the same 1000 instances, so
       their common sampling error never shows in the residuals. At
       nfet_01v8 W 7 µm, L 4 µm the fitted pair variance 7.88e-07 was
       stated as ± 7.5e-11, 412 errors from the kit's 8.19e-07, and
       pfet_01v8_hvt tox was carried at 2.86 errors.
     - high
     - The covariance is never scaled below its weights, and the stated
       error is the larger of that figure and the spread of 200 refits on
       instances drawn again with replacement. W 7 µm, L 4 µm now states
       ± 3.5e-08, pfet_01v8_hvt tox stands at 0.933 errors and is left out,
       and the geometry laws are weighted by the new errors.
     - tests/test_bpv.py (the stated error against the spread of fits over
       300 fresh synthetic Monte Carlo runs, within a factor of 1.5, and
       the mean square on either side of one), reports/device_fit.md
   * - CF-2
     - special_nfet_01v8 playback missed gm/ID by -20.7 % at W 0.40 µm,
       L 0.17 µm, Vd 0.1 V, Vg 1.8 V, and its voff fit lay under the drawn
       sample at all nine geometries.
     - high
     - The cause was the merge. One sigma of the kit's toxe draw moves
       gm/ID at Vd 0.1 V and Vg 1.8 V as a threshold shift of 21.1 mV
       would, against 15.0 mV for the merge's single ratio, so no one
       multiple of the Vfb column plays toxe back. The bias set already
       held the failing points and the weighting gave the near-threshold
       rows only 4 % of the ratio. A correlated member now stays a
       parameter of its own where an F-test at 0.05 of fitting it apart
       supports it at every geometry where its column is not zero, which
       holds for special_nfet_01v8 toxe at 9 of 9 geometries and leaves
       nfet_01v8 tox merged (2 of 7). Playback at W 0.40 µm, L 0.17 µm is
       now within -5.7 % for gm/ID and -4.4 % for ln(ID), recovery of vth0,
       toxe and voff within +6.2, -3.2 and -2.1 %, and no carried
       parameter stands for no kit draw.
     - tests/test_device.py (merge test in both directions, a member in
       proportion to its leader stays merged), playback and recovery in
       reports/device_checks.md by ``zevar devices-check`` at commit
       682c786
   * - CF-3
     - The Liberty writer tested "changed since its proof" before "missed",
       so a refit that moved a missed group by 0.1 % wrote it again with a
       comment.
     - high
     - A sigma group is written only where the proof record holds a
       passing row for its present values at every point, and a miss is
       tested first. The proof reads a candidate Liberty that holds every
       group, and the library proper keeps the candidate's groups byte for
       byte.
     - tests/test_liberty.py (a miss before and after a change, in both
       orders at two points, a pass of other values, no record)
   * - CF-4
     - The proof criterion with < in place of <= passed every test.
     - medium
     - A test at an error of exactly 1 ps and exactly 10 %, in values exact
       in binary.
     - tests/test_proof.py
   * - CF-5
     - A listed miss reported as a pass in the proof report passed every
       test.
     - medium
     - A test that reads the written report row of a missed quantity.
     - tests/test_proof.py
   * - CF-6
     - max_transition taken from the second-last slew passed every test.
     - medium
     - A test that max_transition equals the last slew of the index.
     - tests/test_liberty.py
   * - CF-7
     - A data digest that left out the header corner's Liberty passed every
       test.
     - medium
     - A test that the record lists the header corner's Liberty.
     - tests/test_liberty.py
   * - CF-8
     - A geometry law whose shape was not squared passed every test,
       because the tests held the law against itself.
     - medium
     - A test of the law against a hand value of the device model's
       variance at two geometries.
     - tests/test_bpv.py
   * - CF-9
     - A sensitivity divided by twice sigma in place of sigma passed every
       test.
     - medium
     - The central difference is its own function, checked by hand:
       0.2010 ns and 0.1990 ns at one sigma of 0.05 V give 0.02 ns/V.
     - tests/test_cell.py
   * - CF-10
     - Rise and fall clock edges swapped in the cell stage passed every
       quick test, and only a strict xfail noticed.
     - medium
     - A time grid with cell_rise 0.20 ns and cell_fall 0.40 ns, each
       crossing checked on its own edge.
     - tests/test_cell.py
   * - CF-11
     - A pending check that dropped unseen_points from its gate keys passed
       every test.
     - medium
     - A test that a row keyed with unseen_points fails the check.
     - tests/test_pending.py
   * - CF-12
     - The record reader could not read the netlist line that the writer
       writes, and skipped a line it could not parse in silence.
     - high
     - Fixed in the repair of records. The reader reads every kind of line
       that the writer writes and fails on any other record line.
     - tests/test_liberty.py (the committed Liberty's record reads, a
       garbled copy fails)
   * - CF-13
     - The cell, proof and Liberty digests hashed sky130.lib.spice alone of
       about 118 files that the tt and tt_mm sections include.
     - high
     - Fixed in the repair of records. Every file that a section includes,
       at any depth, is hashed, 119 files for tt and tt_mm.
     - tests/test_kit.py (a changed models_global.spice changes the section
       digest, the cell stage's job key and the proof's inputs, and a
       missing included file fails)
   * - CF-14
     - The Liberty recorded the files on disk at write time, so a cut
       netlist or a garbled model was recorded as the input of old tables.
     - high
     - Fixed in the repair of records. The device models record the
       digests of their kit files and settings, the cell and sigma records
       those of their inputs, and the Liberty records what the records
       name, the records themselves, the verdicts file and a digest of its
       own body. ``zevar stale-check`` in CI compares the committed views
       with what they record.
     - tests/test_liberty.py (a hand-edited table value, a changed model, a
       changed cell record and another source tree are each stale), and
       ``make stale-check`` in CI
   * - CF-15
     - A stopped run left its workers and ngspice runs going, and cached
       and fresh results serialised differently, so the cell record
       depended on how the run went.
     - high
     - Fixed in the repair of records. A stop by SIGINT or SIGTERM ends the
       pool's workers, each worker and each ngspice run dies with its
       parent, part files have unique names and are renamed into place, and
       fresh and kept results go through one serialisation.
     - tests/test_jobs.py (a run stopped by either signal after counted
       jobs leaves no process and resumes to the same bytes, one worker and
       three write the same bytes), and ``make determinism`` in CI
   * - CF-16
     - Every bad input ended in a traceback of 12 to 61 lines.
     - medium
     - Fixed in the repair of records. The configuration is checked against
       a schema when it is read, and a command prints one line naming the
       file and the fault and exits with code 2. ``zevar --debug`` keeps
       the traceback, and ``zevar pending`` reads no kit.
     - tests/test_config.py (missing and wrong-typed keys, a truncated
       netlist line, a garbled model, no ngspice, the kit name nokit)

7. Review of the changes of the first repair
============================================

The first repair changed the design in five places. The fit states its
standard errors from resampled instances, a correlated member stays apart
where an F-test supports it, the proof reads a candidate Liberty and a sigma
group needs a passing proof of its present values, a netlist line that
ngspice drops fails the run, and a use flow maps and times a register design.
One fresh review of these changes, by reading and by small runs on copies of
the build and the committed Liberty at commit 682c786, gave the six findings
of Table 6. It did not run the pipeline or sign-off.

.. list-table:: Table 6. Findings of the review of the first repair
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason
     - Covering test or run
   * - RV2-1
     - A verdict looked only at the value interpolated at each proof point,
       which depends on four entries of the table. With the other 165 of
       169 entries of every sigma table tripled, all four groups were still
       written as passed. The record also kept a pass flag that no later
       criterion judged again, the data digest left out the proof settings,
       and the record stays in build/.
     - high
     - Each proof row records a digest of the whole sigma table as the
       candidate prints it, and the writer requires it to match. Each row
       is judged again under the present criterion, and a miss stays a
       miss. The proof settings are part of the configuration digest, and
       the verdicts are committed beside the Liberty, keyed by every Monte
       Carlo input.
     - tests/test_liberty.py (an entry far from point A changed, a stricter
       criterion, a row without its table digest), and
       ``make verdicts-check`` in CI
   * - RV2-2
     - Point A at load interval 1 lay near the diagonal, and a transposed
       table passed at -6.1 % for cell_rise.
     - high
     - Point A moved to 30 % of load interval 4 to 5 (DR-17).
     - tests/test_proof.py (a transposed copy of the committed table misses)
   * - RV2-3
     - Each correlated member was tested alone against the merged fit. In a
       synthetic case where toxe and k1 follow each other and delvto at
       0.97, both passed and were fitted apart, and toxe then stood at 0.1
       errors against 18.3 when fitted with delvto alone.
     - medium
     - Members fitted apart that correlate above the merge level with each
       other form one group led by the first. No fitted device changes,
       because only special_nfet_01v8 toxe is fitted apart.
     - tests/test_device.py (two members that follow each other stay
       together)
   * - RV2-4
     - The use flow took a missing sigma group as zero, so a Liberty with
       its sigma stripped passed the check.
     - medium
     - A missing or zero ocv_sigma_cell group at the checked path fails the
       flow, unless a proof miss of that quantity stands pending.
     - tests/test_use.py (a Liberty without rise sigma fails, a listed miss
       passes only for its own quantity)
   * - RV2-5
     - A model line with a misspelled parameter and an initial condition on
       a missing node passed the runner, because ngspice prints "Model
       issue" and "ignored" there without the mark the runner knew.
     - low
     - The runner fails on "ignored" and "Model issue" too. A build from an
       empty cache raised neither in any deck.
     - tests/test_kit.py (three such lines)
   * - RV2-6
     - Fitting toxe apart gives dfxtp_1 32 pairs before screening where the
       plan's budget assumes 28, and the plan's device stage still says
       that toxe merges into Vfb.
     - low
     - The budget is measured again on two cores in CI, and the method
       document states the new merge rule. The plan's own text is for its
       owner to change.
     - The per-stage counts and times that CI prints

8. Review of the stage packages and the records
===============================================

The second and third repairs laid the code out by stage, made the cell
stage's measurements a registry of benches, gave the proof a candidate
Liberty and committed verdicts, and made every view record what it was built
from. One fresh review of these changes, by reading and by runs on copies
at commit c05e18f with at most two cores, gave the nine findings of Table 7.
It did not run the pipeline whole or sign-off.

.. list-table:: Table 7. Findings of the review of the stage packages and the records
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason
     - Covering test or run
   * - RV3-1
     - The Liberty recorded the configuration on disk when it was written.
       With screen_share set to 0.5 and the cell record of 0.995 left in
       place, the library proper was written with four sigma groups and
       the stale check passed it.
     - high
     - The writer stops when the cell record's configuration digest differs
       from the present configuration's, and when the cell and sigma
       records name different device models.
     - tests/test_liberty.py (a cell record of another configuration, cell
       and sigma records of other models)
   * - RV3-2
     - The one-worker rebuild in CI cost about 826 s on one core, and with
       the constraint sensitivities it would take CI past its budget.
     - medium
     - The one-worker rebuild left CI and stays as ``make determinism``.
       The runner's test builds fake jobs with one worker and with three in
       one folder and compares every byte, and the one-worker rebuild of
       the sample is run before a release with its figures in the closing
       record.
     - tests/test_jobs.py (one worker and three write the same bytes) and
       ``make determinism``
   * - RV3-3
     - No command ran only some proof points, so point B would run in CI.
     - medium
     - ``zevar proof`` runs point A and keeps each committed verdict of
       another point while its key matches, and ``make proof`` runs every
       point.
     - tests/test_proof.py
   * - RV3-4
     - A job's key held no code, so doubling every altermod step in the
       handle registry left the cell stage's key unchanged and reused old
       results.
     - medium
     - Each key holds a digest of the job's own module, the runner and the
       kit reader.
     - tests/test_jobs.py (an edited copy of the handle registry changes the
       key)
   * - RV3-5
     - A verdict's key held no judging code and no ngspice version, so a
       sample sigma with the wrong degrees of freedom kept every verdict
       current.
     - medium
     - Each verdict's key holds a digest of the code that reads, estimates
       and judges the Monte Carlo (the statistics, the ngspice runner, and
       the proof's comparison, verdicts and paired prediction) and the
       version that ngspice prints.
     - tests/test_proof.py (a changed sample sigma and another ngspice
       version each change the key)
   * - RV3-6
     - Device models and the cell and sigma records were written in place.
     - low
     - Every written file, models, records, reports, Liberty, verdicts and
       what ``zevar publish`` copies, goes through a unique part file
       renamed into place.
     - tests/test_jobs.py (an atomic write leaves no part file)
   * - RV3-7
     - The test that one worker and three write the same bytes compared
       nothing, because each case had its own folder.
     - low
     - One test builds with both counts and compares the files.
     - tests/test_jobs.py
   * - RV3-8
     - Bad values passed the type check, so deck_instances of 0 ended in a
       traceback, an emptied kept result stopped every rerun, and an
       unknown built corner was accepted.
     - low
     - The configuration is also held to rules on counts, whole decks,
       samples as decks times copies, and known corners, and an unreadable
       kept result is named and run again.
     - tests/test_config.py (each rule just past its limit) and
       tests/test_jobs.py (an unreadable kept result runs again)
   * - RV3-9
     - ``make determinism`` failed on a tree that held models beyond the
       sample.
     - low
     - The target compares every file that the one-worker build wrote and
       fails on one missing from either tree.
     - ``make determinism``

The review found sound the committed views against their records, the
independence of the outputs from the worker count on one and on two
workers, the stop of every child by SIGTERM and SIGINT, the one-line errors,
the 119 kit files that each model section includes, and the one table
lookup.

9. Review of the setup and hold proof
=====================================

The constraint proof of release 3 added a Monte Carlo deck of 25 copies
with a data source each, a search per copy in shared transients, a verdict
type and file for constraints, a timing_type selector in the Liberty reader
and a second pass of the constraint sensitivities. One fresh review of the
working tree before its first commit, by reading and by unit tests without
ngspice, gave the seven findings of Table 8. It ran no Monte Carlo and no
sign-off. The table also holds the bound of the constraint steps that the
earlier pending row named, which the second pass closed.

.. list-table:: Table 8. Findings of the review of the setup and hold proof
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason
     - Covering test or run
   * - RV4-1
     - With no committed constraint verdict, the constraint proof raised
       after the delay comparison, so ``make proof-compare`` ended without
       printing the delay misses and the sum-of-sigmas fault went unseen.
     - high
     - The delay misses are printed before a failure of the constraint
       proof ends the command, and the writer requires a verdict at every
       point of the proof before it writes a group.
     - tests/test_setup_hold.py (the misses before a constraint failure)
       and tests/test_liberty.py (a pass at one point alone writes nothing)
   * - RV4-2
     - A cell without a flop setup and hold arc, or a Liberty without the
       data pin, stopped the proof.
     - medium
     - The proof returns no verdicts for such a cell, and a Liberty without
       the pin holds no constraint tables.
     - tests/test_setup_hold.py (a cell without the arc, a Liberty without
       pin D)
   * - RV4-3
     - The second pass of a constraint sensitivity left its pair stepped
       when a run failed, so the next pairs ran off nominal.
     - medium
     - The pair is restored in a ``finally`` clause before the failure is
       caught.
     - the null step of every sensitivity job, which fails a batch whose
       restores do not hold (``make run``)
   * - RV4-4
     - A committed verdict kept for a point that the run did not simulate
       was never compared with the candidate's present sigma table, so a
       changed table stood as proved in the proof's output.
     - medium
     - A kept verdict, of a delay or a constraint, whose table digest or
       value at its point differs from the candidate's is reported as
       unproved and fails the command.
     - tests/test_setup_hold.py (a kept verdict whose table changed)
   * - RV4-5
     - The second pass ran on nearly every minor pair, because a small
       derivative settles on the noise allowance, and cost 71 % more
       constraint transients.
     - low
     - Only a term of at least follow_ps (1 ps) that settled at a reduced
       step and beyond 2 % is stepped again, which costs 15 % more
       transients (4,194 against 3,648).
     - ``zevar cells`` on the sources of commit 350c178
   * - RV4-6
     - The verdict key held every setting of the constraint bench, so a
       setting that steers the sensitivities alone voided both constraint
       points.
     - low
     - The key holds only the settings that a deck reads.
     - tests/test_setup_hold.py and ``zevar verdicts-check``
   * - RV4-7
     - ``zevar publish`` did not require the constraint verdicts file of a
       library with constraint tables and left a stale one beside a library
       without them.
     - low
     - The file is required where the library holds constraint tables and
       removed where it does not.
     - tests/test_liberty.py (publish removes a stale constraint verdicts
       file)
   * - RV4-8
     - The accepted steps bounded the error of hold_rise sigma at 8.5 %. At
       CLK 0.5 ns and D 1.5 ns the term of X22 Vfb came from a step of
       1/512 of a sigma, accepted on the noise allowance, and the second
       pass moved it from 86.2 ps to 73.0 ps, 15 % and so more than the
       bound stated.
     - high
     - The second pass of section 3.3 of the method steps such a term from
       the full sigma with following offsets. The bound is now at most
       2.9 % for every constraint (hold_rise 1.5 %).
     - ``zevar cells`` on the sources of commit 350c178, and the setup and
       hold proof at both points (``zevar proof --full`` at 350c178)

10. Findings of the plan's review after release 3
=================================================

The plan changed after release 3 in its rule of freshness and its verdict
keys, in a constraint search centred on each copy's own prediction, in its
budgets and the route beyond one machine, and in its layout and release order
(the Zevar architecture, §6.1, §7.1, §7.2, §10, §11 and §12). One fresh
review of those changes and of the requirements, by reading and one import
check, gave the five findings of the design review of the Zevar
architecture, §5, each fixed in the plan. Each row below says how much of the
plan's fix the code holds now. That was found by reading the modules and
tests that the row names and by importing modules in a fresh interpreter,
with no simulation. A part not built names the repair or release that
Table 15 of the Zevar architecture gives it, and stands in signoff/pending
under the key that the row names.

Table 9 gives the findings with the state of each fix.

.. list-table:: Table 9. Findings of the plan's review after release 3
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason
     - Covering test or run
   * - DR-20
     - With verdicts keyed by the import closure of the proof's code, the
       closure is far too wide. Importing any module of zevar.cells runs
       the package's ``__init__.py``, which imports all six benches so that
       they register, and the module that judges the proof imports the
       report and the pending list. A fix to leakage.py would then void
       every delay and constraint verdict, about 1,440 core-minutes of
       ``make proof`` at release 6.
     - high
     - Not built, open for repair 5. The plan has
       ``zevar/cells/__init__.py`` import nothing, keeps the bench registry
       in a module that only the stage imports, puts the constraint
       criterion and search in a module that imports no bench, keeps report
       modules out of every measuring module, and finds each closure by
       importing the entry module in a fresh interpreter. The package file
       still imports capacitance, clock_to_q, constraint, leakage, power
       and pulse_width. Each bench adds itself to REGISTRY in
       zevar/cells/bench.py, which zevar/liberty/header.py imports as well.
       The functions judge, push_out and disturbance and the class Bracket
       with its search sit in the constraint bench itself,
       zevar/cells/constraint.py, and zevar/proof/compare.py imports
       zevar.proof.report and zevar.pending. Importing zevar.cells.grid in a
       fresh interpreter loads all six benches. The verdict keys of today
       hash hand lists without leakage.py, so the failing case comes with
       the closure rule of DR-21, and the two fixes land together.
     - A test that lists the closure of each registered bench and proof job
       in a subprocess and fails on another bench, a report module, the
       histograms or the pending list, and ``zevar verdicts-check`` passing
       on a copy with leakage.py patched. Neither exists yet. The fix stands
       in signoff/pending as plan:review:dr20_narrow_closures.
   * - DR-21
     - Cached job keys hash the job's own file, the ngspice runner, the job
       runner and the kit reader with hand lists beside them, while views
       would hash the import closure. After a fix to a new search module
       that no list names, ``make library`` on a warm build/ would reuse
       every kept result, write the records again with the new closure's
       digest and call them current. The cells of the disturbance mode
       would then ship the old search's numbers with no stale row.
     - high
     - Not built, open for repair 5. The plan keys jobs, records, views and
       verdicts by one rule, the import closure inside zevar/ of the entry
       module (the Zevar architecture, §6.1), and drops the hand lists. The
       function code_digest in zevar/jobs.py still hashes the job's file,
       ngspice.py, jobs.py and the files of zevar/kit/. Stage.inputs in
       zevar/cells/stage.py adds the bench's template, its sources tuple and
       stage.py. The verdict keys take the hand lists bench_files and
       judging_files of zevar/proof/deck.py and bench_files of
       zevar/proof/setup_hold.py, and the Liberty records a digest of the
       whole source tree. The modules zevar/interpolate.py,
       zevar/devices/models.py and zevar/cells/record.py lie in the import
       closure of the clock-to-Q bench and outside the keys of its jobs.
     - A test that compares the code set of each job key with its module's
       closure, and a test that edits the search module in a copy and
       requires the cell stage to run more than zero jobs. Neither exists
       yet, and test_key_changes_with_the_code_of_the_job in
       tests/test_jobs.py holds only the hand list. The fix stands in
       signoff/pending as plan:review:dr21_one_key_rule.
   * - DR-22
     - Digests are computed on the client, so a cluster worker with another
       kit build or another ngspice at the same path would file its results
       under the client's key. The ngspice version, on which the kit's draws
       depend, was missing from the plan's data inputs. Run folders named by
       process id collide across hosts, and the constraint session reads a
       waveform file back from its folder at every transient.
     - high
     - Partly built. The ngspice version enters every delay and constraint
       verdict key through input_files in zevar/proof/deck.py. It is not
       yet a data input of the cached jobs, of the cell record
       (Stage.record_inputs) or of the Liberty (data_inputs in
       zevar/liberty/digest.py), which is open for repair 5 with the rule of
       freshness. The plan also has each worker check the kit and netlist
       digests and the ngspice version once a process and fail naming its
       host, and gives each job its own folder from tempfile.mkdtemp under
       build/run, named with the host. Neither is built, and _worker_folder
       in zevar/jobs.py still gives build/run/worker-PID. Table 15 of the
       Zevar architecture puts these two parts with the Dask route of
       release 5.
     - test_the_key_follows_the_judging_code_and_the_ngspice_version in
       tests/test_proof.py for the verdict key. The tests with a kit copy
       holding one changed value, with another ngspice version string and
       with two jobs given the same process id do not exist yet. The open
       parts stand in signoff/pending as
       plan:review:dr22_ngspice_data_input and
       plan:review:dr22_worker_checks.
   * - DR-23
     - The job runner reads every kept result before it submits, so a cell
       stage built through a LocalCluster into a filled build/ submits
       nothing, and the cluster test passes with no job run on the cluster.
       A fresh full build costs 20 to 26 minutes on 2 workers, past the CI
       limit.
     - medium
     - Not built, open for release 5, which carries the Dask route. The
       plan builds a reduced configuration of one clock-to-Q grid point and
       two pairs into two fresh folders, once through the process pool and
       once through a LocalCluster of 2 worker processes. Each result names
       its worker, the cluster must have run every job, and the two folders
       must match byte for byte. The function run_jobs in zevar/jobs.py has
       only the process pool, the command has no ``--scheduler`` option, no
       result names its worker, and requirements.lock holds no distributed
       package.
     - That test, with its time among CI's per-stage times. No test uses a
       LocalCluster yet, and the part stands in signoff/pending as
       plan:review:dr23_cluster_test.
   * - DR-24
     - The plan's Table 13 still held release 1's figures, 1 minute of unit
       tests and 10 of sensitivities with no pulse width or power, against
       the 6.3, 21.8 and 4.7 minutes that release 3 measured. The setup
       proof at point A, at its own estimate, would take CI from 43.2 to 50
       to 55 minutes. At release 3's rate of one transient per halving, the
       centred brackets of about 5 ps at A and 11 to 14 ps at B need about
       20 and 23 transients a deck, so the constraint proof costs about 126
       core-minutes, not 45. Each corner also has 8 delay and 8 constraint
       arcs with sigma, not 6 and 6.
     - high
     - Partly built. The plan's Table 13 now holds release 3's figures, its
       Table 13a counts the arcs of each cell at 150 to 190 core-minutes a
       cell and corner, and the setup proof joins CI only when its measured
       time fits the measured remainder of 6.8 minutes. The code keeps that
       rule, because ``zevar proof`` runs setup and hold only with --full
       and CI runs ``make ci-build``. The setup and hold proof report gives
       the transients of every deck, 27 to 31 at A and 32 to 35 at B at
       commit 350c178. The search centred on each copy's own linear
       prediction is not built and stays open for repair 5. The function
       simulate in zevar/proof/setup_hold.py centres every copy on the
       constraint of the point's nominal deck, with a half width of 20 ps
       plus 40 ps per ns of the two slews, so the transients per deck of the
       centred search are not measured.
     - The transients per deck in the setup and hold proof report, and
       ``.ci/run`` on a clean clone under ``taskset -c 0,1`` at repair 5 and
       at release 6. The run of release 3 is the one of DR-19 in Table 4.
       The centred search, its transients per deck and the run at repair 5
       stand in signoff/pending as plan:review:dr24_centred_search.

The review also corrected two smaller points of the plan's text. The search
returns the passing end of its last bracket, so its centre moves a result
only within the width at which it ends (0.1 ps in the plan and 0.05 ps in
config/library.toml), and section 5.7 of the method gives that width but does
not yet say that the result is the passing end or that the centre moves it
no further. The 1 % or 0.5 ps of the rebuilt check of ``signoff`` applies to
nominal figures only, because any change to a sigma table drops its group
until ``make proof`` runs again, and the method states that rule of the
writer in section 5.6 but does not yet say that the bound of the rebuilt
check covers nominal figures alone.

11. Findings of the plan's review of the constraint grid
=========================================================

A hidden 200-sample Monte Carlo found dfxtp_1's setup and hold sigma 18 to
24 % high at CLK 0.0979 ns and D 0.0864 ns, in the first interval of the
refined sigma grid, and the plan changed in its grids and its proof points
(the Zevar architecture, §5.2 and §7.1). One fresh review of that change, by
reading and by reconstructing the committed tables, gave the five findings
of the design review of the Zevar architecture, §6. Table 10 gives each with
what the code holds now. The code took another grid than the plan's 4x4, and
section 12 gives the review of that.

.. list-table:: Table 10. Findings of the plan's review of the constraint grid
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason
     - Covering test or run
   * - DR-25
     - The check of the refined table compared it with the same
       interpolated sensitivities it was built from, so at point C it saw
       5.5 to 14.4 % where the Monte Carlo found 18 to 24 %.
     - high
     - Partly built. The sensitivity grid takes a slew in the first
       interval of each axis, 0.12 ns of the clock and 0.146 ns of the
       data, and the setup and hold proof runs at point C. The held-out
       sensitivity point at the centre of the widest first-interval cell
       and the convexity check of the refined table are not built and
       stay open for repair 6.
     - The proof at point C in reports/proof_setup_hold_tt_025C_1v80.md
       (``zevar proof --full``). The held-out point and the convexity
       check stand in signoff/pending as
       plan:review:dr25_held_out_sensitivity_point.
   * - DR-26
     - Refining the failing first cell of each table at its midpoint put a
       line 0.0025 ns from point A's data slew and gave the four tables
       four grids.
     - high
     - Partly built. No line is added: the sigma grid halves every interval
       of the sensitivity grid, one grid for all four tables. verdicts-check
       reads the refined grid from the Liberty's sigma tables and falls back
       to the configured grid halved only where a Liberty holds none.
     - tests/test_setup_hold.py
       (test_every_configured_point_lies_off_the_configured_grids,
       test_the_refined_grid_of_a_liberty_with_sigma_is_its_own). Adding
       lines stands in signoff/pending as
       plan:review:dr26_refinement_on_the_union.
   * - DR-27
     - A simulated slew near 0.1 ns put point C's clock slew and point A's
       data slew within a tenth of an interval of a grid line.
     - high
     - Fixed. The sensitivity grid's new slews, 0.12 ns of the clock and
       0.146 ns of the data, lie in the ranges that keep A, B and C legal
       on the simulated and refined grids, and every slew of the nominal
       table keeps every point of the direct runs legal too.
     - tests/test_setup_hold.py
       (test_every_configured_point_lies_off_the_configured_grids,
       test_every_point_between_the_grid_lines_lies_off_the_table_grid,
       test_every_pulse_width_slew_between_lies_off_the_pulse_width_grid)
   * - DR-28
     - A 5x5 simulated constraint grid did not fit the CI budget.
     - medium
     - Changed. The sensitivities take a 3x4 grid, not the plan's 4x4,
       which section 12 reviews. On two cores CI ended in 41.1 minutes,
       of which the unit tests took 7.0 and the sample build 33.3.
     - The per-stage times that ``.ci/run`` prints, on a clean clone of
       commit 483ad0b under ``taskset -c 0,1``.
   * - DR-29
     - The 3x3 nominal tables missed the proof's own direct run at point A
       by +11.09 ps (setup_fall) and nothing held them between their
       points.
     - high
     - Fixed. zevar/proof/between.py runs the cell stage's own searches at
       twelve constraint points, A, B and C among them, and seven pulse
       width slews, and ``zevar verdicts-check`` fails CI when a committed
       nominal table misses them by more than the larger of 5 % and 2 ps.
     - tests/test_between.py (rows just past each bound in both senses,
       stale, garbled and missing records), and the report
       reports/between_sky130_fd_sc_hd__dfxtp_1_tt_025C_1v80.md

12. Review of the table and sensitivity grids
=============================================

The fix of issue 24 took the nominal setup and hold tables to 11 clock by 8
data slews with the sensitivities on a part of that grid, the CLK minimum
pulse width to five slews, a third constraint point and direct runs between
the grid points. One fresh review of the change, by reading the code and the
plan and by reading one hand-made Liberty of the new shape into OpenSTA and
Yosys, gave the ten findings of Table 11 before the change landed. It ran no
pipeline. The row IS-24 gives the failure that started the change.

.. list-table:: Table 11. Findings of the review of the table and sensitivity grids
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason
     - Covering test or run
   * - IS-24
     - The direct runs of zevar/proof/between.py at commit 4bf1dab, judged
       against the 3x3 tables of commit 6afafc1, missed 24 of 38 rows, by
       up to +11.24 ps in hold_rise and +28.51 ps in the low pulse width.
       The setup and hold proof at point C missed all four quantities, with
       paired errors of +16.7 to +28.9 %. The message of commit 4bf1dab
       gives these figures.
     - high
     - Denser table slews, a first-interval sensitivity slew, point C.
     - reports/between_sky130_fd_sc_hd__dfxtp_1_tt_025C_1v80.md and
       reports/proof_setup_hold_tt_025C_1v80.md, both from runs at commit
       4bf1dab
   * - RV5-1
     - The estimate put CI at 56 to 64 minutes on two cores, past the
       plan's 50 and near the specification's 60.
     - high
     - The sensitivity grid went from the planned 4x4 to 3x4 after a study
       that compared the sigma of both grids with directly simulated
       sensitivities. The study is not committed, so its figures are not
       given here, and the proof at A, B and C is what holds the 3x4 grid.
       A row of the table is searched on one ngspice process around
       predicted starts, a pulse width search runs on one process, and the
       kept pairs of a point share one run. On two cores CI ended in 41.1
       minutes, within the plan's 50.
     - ``.ci/run`` on a clean clone of commit 483ad0b under
       ``taskset -c 0,1``
   * - RV5-2
     - Seven between points fell in 7 of 77 cells of the table, none in the
       first clock interval, and all were known when the grid was chosen.
     - high
     - Five constraint points and one pulse width slew were chosen after
       the grid, so that every interval of each axis holds a point between.
       The exploration behind the grid is not committed, so no document
       cites its figures.
     - tests/test_setup_hold.py
       (test_every_interval_of_each_table_axis_holds_a_point_between,
       test_every_interval_of_the_pulse_width_axis_holds_a_slew_between)
   * - RV5-3
     - The plan holds a 4x4 grid with sensitivities at every point, and
       verdicts-check took its refined grid from the configuration.
     - medium
     - The method, section 3.3, gives the grids as built. verdicts-check
       reads the Liberty's own sigma grid where it holds one. The plan
       lies outside the project's tree and is not changed here.
     - tests/test_setup_hold.py
       (test_the_refined_grid_of_a_liberty_with_sigma_is_its_own)
   * - RV5-4
     - The sigma margin at point C was thin by the review's arithmetic.
     - medium
     - The proof ran at C before landing. All four quantities pass there
       under the paired verdict, with paired errors of -2.9 to +2.4 %.
     - reports/proof_setup_hold_tt_025C_1v80.md (``zevar proof --full`` at
       commit 4bf1dab)
   * - RV5-5
     - A point that failed in a row lost the row, the message named no
       slew, and the start of each point went unrecorded.
     - medium
     - A point whose bracket runs out of expansions is searched again from
       the configured brackets, the message names both slews, the starts
       and both failures, and each point records its start. A failed row
       still runs again whole on resume, which costs about a minute.
     - tests/test_constraint.py
       (test_a_start_past_every_expansion_is_searched_again_from_the_brackets,
       test_a_point_that_fails_both_ways_names_its_slews_and_starts)
   * - RV5-6
     - The direct runs' key held their own report code and lacked the
       runner and the kit reader, and the Liberty's digest held
       [proof.between].
     - medium
     - The key holds both benches, the runner, jobs.py and the kit reader
       and leaves between.py out. The Liberty's configuration digest
       leaves [proof.between] out, and ``zevar between`` runs the direct
       runs alone.
     - tests/test_between.py
       (test_the_key_holds_the_simulation_code_and_not_the_report)
   * - RV5-7
     - The method, the README and the datasheet still said 3x3 tables and
       two constraint points.
     - medium
     - All three give the grids, the three points and the direct runs as
       built, with the runs that made their figures.
     - Reading doc/method.rst, doc/datasheet.rst and README.md
   * - RV5-8
     - The report of the direct runs in the tree was judged against the
       3x3 tables, and its name held no cell.
     - low
     - The report is written again by the run that made the committed
       file, and its name holds the cell.
     - reports/between_sky130_fd_sc_hd__dfxtp_1_tt_025C_1v80.md
   * - RV5-9
     - A cell whose Liberty lacked its setup tables would pass the direct
       runs' check with nothing judged.
     - low
     - A cell that the configuration gives a flop setup and hold arc fails
       the check when its Liberty lacks the tables. The latch and
       recovery constraints of release 4 bring their own groups.
     - tests/test_between.py (test_a_configured_arc_without_its_tables_fails)
   * - RV5-10
     - signoff's constraint check reads a seeded grid point, which on the
       new grid may be a point of the row searches.
     - low
     - No change. The rows search with the same bench and end at the same
       0.05 ps.
     - ``signoff run signoff/zevar.toml`` in CI
