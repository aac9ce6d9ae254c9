=============
Zevar method
=============

1. Design
=========

Zevar turns the device mismatch of the sky130 kit into Liberty LVF sigma
tables for sequential cells of sky130_fd_sc_hd. It follows the
propagation-of-variance method of Drennan, *Integrated Circuit Device
Mismatch Modeling and Characterization for Analog Circuit Design*, §3.3 and
§5.2. The device stage measures mismatch with the kit's own Monte Carlo and
inverts it into the variances of process parameters with a geometry law.
The cell stage steps each parameter of each transistor in ngspice and
propagates those variances forward to the sigma of every table entry. The
proof compares the written sigma with a Monte Carlo of the kit at a point
that no table holds.

The stages exchange files, so that each can run again alone. Table 1 gives
the stages with their commands. ``zevar run`` runs them in this order for
one cell and corner, and writes the Liberty a second time after the proof.

.. table:: Table 1. Stages

   ================  =====================  ===================================================
   Stage             Command                Work
   ================  =====================  ===================================================
   devices           zevar devices          kit Monte Carlo, sensitivities and fit of each device
   device checks     zevar devices-check    recovery and playback of the device models
   cells             zevar cells            nominal tables and sensitivities of a cell
   propagation       zevar propagate        sigma tables from the sensitivities
   Liberty           zevar liberty          candidate Liberty, then the library after the proof
   proof             zevar proof            Monte Carlo at the unseen point and comparison
   ================  =====================  ===================================================

1.1 Operating conditions
------------------------

Zevar characterises cells at the typical process and 1.80 V. Table 2 gives
the conditions of the corner that is built.

.. table:: Table 2. Operating conditions

   ====================  ==========================================================
   Condition             Value
   ====================  ==========================================================
   Corner                tt_025C_1v80
   Process               typical
   Supply                1.80 V
   Temperature           25 °C
   Nominal models        section ``tt`` of the kit's combined model library
   Mismatch Monte Carlo  section ``tt_mm`` of the same file
   Cell netlists         C-only extraction of the kit's layout
   ====================  ==========================================================

Units and thresholds are read from the header of the kit's shipped
``tt_025C_1v80`` Liberty when a library is written. No table value is read
from a shipped Liberty. ``zevar netlists`` writes the extracted netlist of
each cell to netlists/CELL.spice from ``signoff extract``, and section 7
gives the reason for simulating the extraction.

2. Device stage
===============

2.1 Geometries
--------------

Each device is measured on the incomplete 3x3 factorial design in 1/W and
1/L of Drennan, §3.7.2. Table 3 gives the levels of each device.

.. table:: Table 3. Geometry levels

   ==================  ===================  ==================  ===========================
   Device              L (µm)               W (µm)              Design
   ==================  ===================  ==================  ===========================
   nfet_01v8           0.15, 0.29, 4.0      0.42, 0.79, 7.0     incomplete, 7 geometries
   pfet_01v8_hvt       0.15, 0.29, 4.0      0.42, 0.79, 7.0     incomplete, 7 geometries
   special_nfet_01v8   0.15, 0.165, 0.18    0.36, 0.39, 0.42    full grid, 9 geometries
   ==================  ===================  ==================  ===========================

The centre level of each factor G is 2 G_large G_min / (G_large + G_min). The
incomplete design takes (L, W) at (min, min), (large, large), (centre,
centre), (centre, min), (min, centre), (large, min) and (min, large).
special_nfet_01v8 exists only in a small box, so its design is the full
grid inside the box, fitted with an area term alone. Held-out geometries
never enter a fit.

2.2 Biases
----------

Every geometry is measured at every combination of the levels of Table 4,
in the common-source connection, with the signs reversed for the pFETs.

.. table:: Table 4. Bias levels

   ==========  ==============================================
   Terminal    Levels
   ==========  ==============================================
   Drain       0.1, 0.9 and 1.8 V
   Gate        four levels of Table 5, found for each geometry
   Body        0, -0.9 and -1.8 V
   Source      0 V
   ==========  ==============================================

The gate levels come from a nominal sweep at 0.1 V drain for each geometry
and body level. Table 5 defines them.

.. table:: Table 5. Gate levels

   =======  ==============================================================================
   Level    Gate voltage
   =======  ==============================================================================
   1        where gm/ID has fallen to 80 % of its peak on the strong-inversion side
   2        the voltage of peak gm
   3        the midpoint from the voltage of peak gm to 1.8 V
   4        1.8 V
   =======  ==============================================================================

2.3 Kit Monte Carlo and sensitivities
-------------------------------------

The kit's mismatch Monte Carlo runs 1000 instances a geometry, in four decks
of 250 with a fixed seed each, derived from the device, geometry and deck
names. The responses are ln(ID) and gm/ID at every bias. A matched pair is
the difference of two independent instances, so a pair variance is twice
the single-device variance.

Sensitivities are central differences on one nominal instance. Table 6 gives
the nine process parameters, which are the eight of Drennan, §5.2, and the
subthreshold offset voff that the kit draws for special_nfet_01v8, with the
ngspice handle and the base geometry scaling of each.

.. table:: Table 6. Process parameters and their handles

   =========  ====================================  ======================================  ============
   Parameter  Meaning                               ngspice handle                          Base scaling
   =========  ====================================  ======================================  ============
   Vfb        flat-band voltage                     instance delvto                         1/(WL)
   tox        oxide thickness                       toxe of the instance's model copy       1/(WL)
   Nsub       substrate doping, by body effect      k1 of the instance's model copy         1/(WL)
   mu0        low-field mobility                    instance mulu0                          1/(WL)
   dL         gate length                           lint of the instance's model copy       1/W
   dW         width                                 wint of the instance's model copy       1/L
   Vtl        short-channel threshold change        dvt1 of the instance's model copy       1/(WL)
   rsh        source and drain series resistance    rdsw of the instance's model copy       1/W
   voff       subthreshold offset                   voff of the instance's model copy       1/(WL)
   =========  ====================================  ======================================  ============

Each ``altermod`` line sets one parameter, because ngspice 45 sets only the
first of two. Every handle that stands for a kit draw is checked against the
same step made on the kit's own parameter, with the kit's ``AGAUSS``
replaced by a fixed value in a copy of its subcircuit. The two steps must
agree within 2 %.

2.4 Fit
-------

The fit has two steps. At each geometry the pair variances are fitted to
E = S P by bounded Levenberg-Marquardt in lmfit. A geometry law is then
fitted to each parameter's variances over the geometries. Table 7 gives the
bounds and counts of the fit, which the rest of this section explains.

.. table:: Table 7. Bounds and counts of the fit

   =====================================  ============================================================
   Rule                                   Bound or count
   =====================================  ============================================================
   Merge of two handles                   correlation of weighted squared columns above 0.95
   Correlated member fitted apart         F-test at the 0.05 level at every geometry
   Stated standard error                  larger of the asymptotic error and the spread of 200 refits
   Point kept by the linearity screen     departure from the linear variance at most 4.5 %
   Term a, b or c of the geometry law     F-test at the 0.05 level
   Parameter carried to the cell stage    variance above 2 standard errors and share of at least 1 %
   =====================================  ============================================================

Each point of the fit at a geometry is weighted by its sampling variance
2E²/(n - 1). Handles whose weighted squared sensitivity columns correlate
above 0.95 are merged into the first before the fit, and the merged variance
is reported as a threshold-equivalent variance. The fit report gives each
variance with its standard error, and an analysis of variance in the short
form of Drennan Table 5.4.

The weights are absolute sampling variances, so the covariance of the fit is
never scaled below them. It is scaled up by the residual mean square only
where that exceeds one. Every bias of a geometry is measured on the same
1000 instances, so their common sampling error moves all points together and
never shows in the residuals. The stated standard error of each variance is
therefore the larger of the asymptotic error and the spread of 200 refits on
instances drawn again with replacement, with a fixed seed for each device
and geometry. On a synthetic device with known variances this error lies
within a factor of 1.5 of the spread of fits over 300 fresh Monte Carlo
runs, where the residual mean square alone states errors 14 to 47 times too
small. The factor of 1.5 is asserted by the test of the stated error in
tests/test_bpv.py, and the factors of 14 to 47 come from the same synthetic
device and seeds evaluated at commit b689f6b.

A merge plays the member back through its leader's column, which is right
only while the two columns stay in proportion at every bias. Each correlated
member is therefore also fitted apart on every point, and it stays a
parameter of its own where an F-test at the 0.05 level of that fit against
the merged one supports it at every geometry where its column is not zero.
At W 0.40 µm, L 0.17 µm, one sigma of the kit's toxe draw of
special_nfet_01v8 moves gm/ID at Vd 0.1 V and Vg 1.8 V as a threshold shift
of 21.1 mV would, and near threshold as one of 10.9 mV. These two figures
come from the sensitivity deck of the device stage run alone at that
geometry from commit b689f6b, with the toxe sigma from the kit's mismatch
formula. The toxe of special_nfet_01v8 is therefore fitted apart. The tox
of nfet_01v8 and the merges of pfet_01v8_hvt fail the test at most
geometries and stay merged, as sections 3.2, 4.2 and 5.2 of the report
*Device mismatch fit* show (``zevar devices`` at commit 682c786, and again
at 7eb2c1b with the same figures).

The linear propagation that the fit inverts does not hold at every bias.
Near threshold, gm/ID bends over the spread of the kit's voff draw of
special_nfet_01v8, and at W 0.36 µm, L 0.15 µm its variance there departs
from the linear one by -11.6 to -19.9 %. These figures are in section 5.3 of
the report *Device mismatch fit* made by ``zevar devices`` at commit
fc70c97. After a first fit, each handle with a real effect is therefore
stepped by ±√3 times its fitted sigma, and the three-point Gauss-Hermite
variance is compared with the linear one. A response point whose departure
exceeds 4.5 %, one sampling standard deviation of a variance from 1000
instances, is dropped and the geometry is fitted again. The dropped points
are listed in the fit report.

The geometry law of each parameter is fitted to its variances over the
geometries, weighted by their standard errors. It is the base scaling of
Table 6 times (1 + a/L)²(1 + b/W)²(1 + c/(WL))², and each of a, b and c is
kept only where an F-test at the 0.05 level supports it. A parameter
reaches the cell stage only when its variance at some cell geometry exceeds
twice its standard error and its share of the electrical variance reaches
1 % at some bias.

2.5 Checks
----------

Two checks hold the device models to the kit. Table 8 gives what each
compares and its bound.

.. table:: Table 8. Device checks

   ========  ===================================================  ================================  =================
   Check     Compared with                                        Geometries                        Bound
   ========  ===================================================  ================================  =================
   Recovery  the kit's own mismatch formula                       every fitted geometry             sigma within 10 %
   Playback  the kit's Monte Carlo, with the fitted model drawn   held-out geometries, all biases   sigma within 10 %
             per instance in ngspice
   ========  ===================================================  ================================  =================

Recovery compares a merged parameter with the same threshold-equivalent sum
of the kit's draws. CI runs playback at nfet_01v8 and pfet_01v8_hvt
W 0.64 µm L 0.15 µm and special_nfet_01v8 W 0.40 µm L 0.17 µm, and the full
build runs it at every held-out geometry.

3. Cell stage
=============

3.1 Grid and stimulus
---------------------

Delay and transition tables are simulated on a grid of input slew and load.
Table 9 gives the grid.

.. table:: Table 9. Grid of the delay and transition tables

   ==================  ========  ============  ================  ===================================
   Axis                Points    First         Last              Spacing
   ==================  ========  ============  ================  ===================================
   Input slew          7         0.01 ns       1.5 ns            logarithmic
   Load                7         0.5 fF        max_capacitance   logarithmic
   Refined sigma grid  13 x 13   as above      as above          arithmetic midpoint of each interval
   ==================  ========  ============  ================  ===================================

max_capacitance is the largest load at which both output transitions stay
under 1.5 ns, searched at the 1.5 ns input slew with a counted number of
bisections. At max_capacitance the output transition moves by less than
0.1 % over the input slews in the nominal tables of dfxtp_1 made by
``make run`` at commit 682c786, and every entry of the nominal tables is
checked against the limit.

The clock is a straight ramp whose 20 % to 80 % time equals the table slew.
D changes with a fixed fast edge in the clock's low phase. The first clock
edge sets Q low, the second launches Q rise and the third Q fall, so both
output edges are measured in one transient. Delay runs from 50 % of CLK to
50 % of Q and transition from 20 % to 80 % of Q.

ngspice time points are pinned by a quiet PWL source on a fixed grid around
the expected crossings, because the free time step made the differences of
±σ steps noisy by up to 0.5 ps. No run is recorded beside that figure. A
copy whose crossing leaves the grid's window fails its job.

Pin capacitance of CLK and D is the charge that the driving source delivers
over a full rail-to-rail edge, divided by the swing, for rise and fall
apart.

3.2 Sensitivities and propagation
---------------------------------

For every grid point, every transistor i and every parameter k carried by
the device models, the arc quantity is simulated with the parameter stepped
by plus and minus sigma_k(W_i, L_i). Vfb is stepped through the instance's
``delvto`` with ``alter``, and voff through the instance's model copy with
``altermod``. All steps of one point run in one ngspice process, and every
batch ends with a null step after all restores.

The pairs are screened once per arc at the four corners of the grid. The
pairs kept carry at least 99.5 % of the variance at every corner, and the
share dropped is reported as a bound on the error it causes.

The variance of a quantity is

   sigma_t² = Σ_i Σ_k (∂t/∂p_ik)² sigma_k²(W_i, L_i),

Drennan Eq. 3.21 with no correlation between transistors. Standard
deviations are never summed. The sigma tables are written on the refined
grid of Table 9, which halves every interval of the simulated grid at its
arithmetic midpoint. The sensitivities are interpolated linearly onto the
refined grid and the root sum of squares is taken there, because sigma
itself is convex between points. Arithmetic midpoints keep proof point A
(slew 0.035 ns) off the refined grid, where geometric midpoints would put it
on a grid line.

Table 10 gives the bounds of the cell stage.

.. table:: Table 10. Bounds of the cell stage

   ==============================  ======================================================
   Quantity                        Bound
   ==============================  ======================================================
   Output transition               under 1.5 ns at every entry up to max_capacitance
   Null step of a batch            moves no quantity by more than 0.01 ps
   Pairs kept by the screening     at least 99.5 % of the variance at every grid corner
   ==============================  ======================================================

A batch whose null step breaks its bound fails its job.

4. Liberty
==========

Each cell and corner is one whole library at liberty/CORNER/CELL.lib. Its
first lines say that it is generated and by what, and record the digest of
its data inputs (the device models, the cell's part of the configuration,
the extracted netlist and the kit files read) and of the source tree it was
built from. Table 11 gives the sigma group written beside each nominal
table. Each sigma group carries ``sigma_type : early_and_late``.

.. table:: Table 11. Sigma groups

   =================  ===========================
   Nominal table      Sigma group
   =================  ===========================
   cell_rise          ocv_sigma_cell_rise
   cell_fall          ocv_sigma_cell_fall
   rise_transition    ocv_sigma_rise_transition
   fall_transition    ocv_sigma_fall_transition
   =================  ===========================

OpenSTA 3.1 looks up constraint sigma under the misspelled group names
ocv_sigma_rise_constraiint and ocv_sigma_fall_constraiint, so it reads a
correctly named constraint sigma without a warning and does not apply it.
Zevar keeps Liberty's own names. Setup and hold are not built yet, so no
library holds a constraint or its sigma.

5. Proof
========

5.1 Monte Carlo at point A
--------------------------

The reference for every sigma is a Monte Carlo of the kit's mismatch on the
netlist that the cell stage simulates. Each copy is measured with the bench
and time grid of the nominal tables. Table 12 gives the settings and the
bound of the proof.

.. table:: Table 12. Settings and bound of the proof

   ==================================  =========================================================
   Setting                             Value
   ==================================  =========================================================
   Samples                             200, in 8 decks of 25 copies
   Seed of a deck                      fixed, derived from the cell, arc, corner, point and deck
   Slew of point A                     0.035 ns
   Load of point A                     30 % of the way from load index 4 to load index 5
   Least distance from a grid line     a tenth of an interval, simulated and refined grid
   Bound of a row                      larger of 10 % of sigma_MC and 1 ps
   Interval of sigma_MC                95 %, 0.911 to 1.109 times the estimate
   ==================================  =========================================================

Load indexes count from zero on the simulated grid. Point A lies at 31.6 fF
on the grid of dfxtp_1, as the proof report *Proof of sigma at unseen
points, tt_025C_1v80* gives it (``zevar proof`` at commit d69a0c7, and again
at 7eb2c1b with the same figures). It lies far from the diagonal of the
table in index space, at refined index 2.8 in slew and 8.6 in load, so a
table with swapped axes gives another value there. The committed cell_rise
sigma table, made by ``make run`` at commit 682c786, gives 10.5 ps at point A
in that proof report, and the same table transposed gives 22.4 ps, which the
proof misses (tests/test_proof.py). The proof stops unless the point lies
off the simulated and the refined grid in both axes by at least a tenth of
an interval.

5.2 Criterion
-------------

The Liberty sigma is interpolated at the point as OpenSTA does, bilinear in
the index values. A point passes when the magnitude of sigma_POV - sigma_MC
is at most the larger of 10 % of sigma_MC and 1 ps. The 95 % interval of
sigma_MC from the chi-square distribution (0.911 to 1.109 times the estimate
for 200 samples), the mean shift against a nominal run and the skewness are
reported beside each row.

Every row also gives the ratio sigma_POV / sigma_MC. A ratio outside the
interval factors is listed as a finding about the method in the proof
report, whatever the verdict, because the 1 ps floor can pass a small sigma
that sampling cannot explain. At point A every transition sigma of dfxtp_1
lies above 5 ps in the proof report made at commits d69a0c7 and 7eb2c1b, so
the floor decides no row there.

5.3 Candidate Liberty and verdict
---------------------------------

The proof reads the candidate Liberty, which the writer makes with every
sigma group. The library proper is written from the same records, and a
sigma group enters it only where the proof record holds a passing row for
its present values at every point, a miss being tested first. Its groups
are the candidate's, byte for byte.

A miss leaves that quantity's sigma out of the Liberty. ``zevar proof`` and
``zevar proof-compare`` fail on a miss unless signoff/pending lists the
quantity under its key with the measured error, and a device-check miss is
held to the same rule by ``zevar devices-check``.

6. Sign-off and the pending list
================================

``signoff run signoff/zevar.toml`` judges the committed Liberty, rebuilds
nothing itself, and compares the views that CI has just built with the
committed ones through ``[[rebuilt]]``. The planted fault
``sum_of_sigmas`` patches the propagation to sum standard deviations, reruns
the propagation and the Liberty, and must make ``make proof-compare`` print
a proof miss.

signoff/pending holds every cell, arc, corner, study and fault that Zevar is
to cover and does not build yet, and every check miss that stands with its
measured error. ``zevar pending --check`` fails when a row names an accuracy
gate (the kit median, the unseen points or the timed paths), so such a gate
can never be listed away.

7. Extracted netlists
=====================

Cells are simulated on the C-only extraction of the kit's layout, not on
the kit's plain SPICE netlist of the library. The plain netlist gives its
transistors no drain and source areas, so its junction capacitance is
missing and its delays lie 29 to 38 % (median of each delay table) under
the kit's own tables. No run is recorded beside these per-table figures.

The reference check of ``signoff run`` takes the median error of a cell's
delay and transition tables against the kit's own, and allows 25 % for a
plain netlist and 10 % for an extracted one. Table 13 gives the figure of
dfxtp_1 on each netlist and the run that made it.

.. list-table:: Table 13. Median error against the kit's tables
   :header-rows: 1
   :widths: 14 12 10 64

   * - Netlist
     - Median error
     - Allowed
     - Run
   * - Plain
     - 24.9997 %
     - 25 %
     - ``zevar cells``, ``zevar propagate`` and ``zevar liberty`` at commit
       2323ba5 with the ``netlists`` key taken out of config/library.toml,
       judged by ``signoff run signoff/zevar.toml --only reference,arcs``
       with ``parasitics = "c"`` taken out
   * - Extracted
     - 5.17 %
     - 10 %
     - ``make run`` and ``signoff run signoff/zevar.toml`` at commit 2323ba5

The plain netlist meets its bound only by the last digits of the tables,
and the extraction meets its own with room to spare. The
signoff configuration sets ``parasitics = "c"``, so the arcs that signoff
simulates again use the same netlist as the cell stage.
