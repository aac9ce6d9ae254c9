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
       tests/test_device.py, and the recovery check of all three
       parameters
   * - DR-3
     - CI overran its budget once constraint sigma was rebuilt with all
       eight parameters of all transistors.
     - high
     - The carry rule, the screening of pairs at the grid corners to 99.5 %
       of the variance with the dropped share reported, both output edges
       in one transient, and a budget measured on two cores.
     - The per-stage counts and times that CI prints, and the screening
       tests in tests/test_propagate.py. Constraints come in release 3.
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
     - The worker-count test in tests/test_device.py and [[rebuilt]] in CI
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
       threshold-equivalent variance. Recovery compares the same sum.
     - The merge test in tests/test_bpv.py and the correlation table of
       reports/device_fit.md
   * - DR-14
     - Instance l and w cannot serve as handles under the kit's scale
       option.
     - medium
     - ΔL and ΔW are stepped through lint and wint of the instance's model
       copy.
     - The handle check in tests/test_device.py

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
     - Still open. The suggested correction scales sigma_MC by the ratio of
       the linear model's sigma from the exact variances to its sigma on
       the same draws. It needs the paired prediction of release 2, and
       whether it changes the specification's criterion is to be settled
       with the specification's owner.
     - Release 2, with its row in signoff/pending
