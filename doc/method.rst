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
   direct runs       zevar between          nominal tables against direct runs between points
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

For every point of the delay grid and of the constraints' sensitivity
grid, every transistor i and every parameter k carried by the device models,
the arc quantity is simulated with the parameter stepped by plus and minus
sigma_k(W_i, L_i). Vfb is stepped through the instance's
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

3.3 Setup and hold
------------------

A constraint is the offset of the data edge from the clock edge at which a
criterion g crosses zero. Table 11 gives the two criteria that
config/library.toml names for each constraint. Flop setup and hold use the
push-out criterion on Q. Each simulated offset is classed captured, with its
delay, violated, with a wrong final value or no edge, or undecided, with Q
between the rails at the end. An undecided offset doubles the window in
which Q is read, three times at most, and the job then fails naming the
copy.

.. table:: Table 11. Constraint criteria

   ============  ===========================================================
   Criterion     g at a data offset
   ============  ===========================================================
   push-out      delay of the expected Q edge from its clock edge, less
                 1.10 times its delay with relaxed timing
   disturbance   peak excursion of Q from its rail, less 10 % of VDD, with
                 the final value checked
   ============  ===========================================================

Q carries the lightest load of the delay tables (0.5 fF) while setup, hold
and the minimum pulse width are found.

The constraints bend most at fast edges, so a bilinear reading of a coarse
table misses them between its points. The nominal tables therefore take 11
clock slews and 8 data slews, close together where the edges are fast, and
the sensitivities are simulated on the 3x4 part of that grid that Table 12
gives. Each second slew of the sensitivity grid lies in the first interval,
at 0.12 ns of the clock and 0.146 ns of the data, because the sigma changes
there from a part that does not depend on slew to one that grows with it.
Both keep every constraint point of the proof a tenth of an interval off the
sensitivity grid and off its refinement, and the other slews of the table
keep every point of the direct runs of section 5.8 as far off the table's
grid.

.. table:: Table 12. Grids of the setup and hold tables

   ==================  ============================================================
   Grid                Slews (ns)
   ==================  ============================================================
   Table, clock        0.01, 0.075, 0.12, 0.19, 0.29, 0.42, 0.6, 0.75, 0.95, 1.15, 1.5
   Table, data         0.01, 0.065, 0.146, 0.225, 0.33, 0.5, 0.9, 1.5
   Sensitivity, clock  0.01, 0.12, 1.5
   Sensitivity, data   0.01, 0.146, 0.5, 1.5
   ==================  ============================================================

At each point of the sensitivity grid a bracketed secant search, counted in
transients, finds the offset where g is zero from the configured brackets,
with both data edges in one transient and setup and hold sharing their
relaxed run. The other points of the table are searched a clock slew at a
time on one ngspice process. The first point of a row is searched in a
bracket 20 ps either side of the constraint that a spline in the logarithm of
both slews predicts from the sensitivity grid. Each later point is searched
5 ps either side of the constraint of the point before it, moved by the
predicted change. A bracket whose end lies on the wrong side grows as in
the configured search, and a point whose bracket runs out of expansions is
searched again from the configured brackets. The start places the bracket,
and the bracket sets how far before the clock each transient's schedule
begins. A row search at CLK and D slews of 0.01 ns found hold_fall
0.16 ps from the search with the configured brackets at the same point, in
tests/test_constraint.py, and the other constraints closer, far under the
bound of section 5.8.

The sensitivity of a constraint s to a parameter p follows by implicit
differentiation, ∂s/∂p = -(∂g/∂p)/(∂g/∂s), at the nominal constraint. The step of p is
halved until two successive steps agree within 2 %, or until the change of
the constraint over the step is below the criterion's noise, and the
derivative is then scaled to the full sigma. The bound that the accepted
steps can put on sigma is recorded with each table. One grid point is
checked against a full search with the step applied.

A step that moves the constraint far past the nominal offset spoils the
capture there, because the push-out criterion of a hold turns into a
violation within a few picoseconds. The step is then quartered, and a
derivative from a step of a few hundredths of a sigma settles only within
the criterion's noise, which at such a step is a large share of the
derivative. Where a derivative of a term of at least 1 ps settled only
within that noise at a reduced step, the pair is stepped again from the
full sigma with the data offset moved by the estimate, so that each end
keeps its capture. One Newton step on g from the moved offset,
s = s_moved - g/(∂g/∂s), gives the constraint at each end, and their
central difference is halved until it settles as before. The result
replaces the first where its accepted change is the smaller. The pair is
restored to its nominal value even when a run of this second pass fails.
In ``zevar cells`` on the sources of commit 350c178 the second pass took the
constraint sensitivities from 3,648 to 4,194 transients and the bound of the
accepted steps from 8.5 % to 1.5 % for hold_rise, with 2.3 % for
setup_rise, 1.5 % for setup_fall and 2.9 % for hold_fall. At CLK 0.5 ns and
D 1.5 ns it moved the term of X22 Vfb in hold_rise from 86.2 ps, taken at a
step of 1/512 of a sigma, to 73.0 ps.

The sigma tables are 5x7 on the sensitivity grid and its arithmetic
midpoints, written as ocv_sigma_rise_constraint and
ocv_sigma_fall_constraint in the setup_rising and hold_rising groups of pin
D. The library proper writes them only with a passing proof at the three
constraint points (section 5.7).

3.4 Pulse width, leakage and internal power
-------------------------------------------

The CLK minimum pulse width, high and low, is the narrowest pulse between
the 50 % crossings of its two ramps at which the flop still captures: Q,
launched by the rising clock, reaches 50 % within 1.10 times its delay under
a relaxed pulse and ends within 10 % of VDD of its new rail, for both a
rising and a falling Q. A bracketed search with eight probes an iteration,
five iterations at most, stops at a bracket of 1 ps. The width hardly moves
up to a clock slew of 0.05 ns and then grows with the slew, so it is
searched at five clock slews, 0.01, 0.13, 0.35, 0.65 and 1.5 ns. Every
transient of a search runs on one ngspice process, which sets the copies'
clocks again before each, with a time step of a tenth of the clock ramp
held between 5 and 20 ps. The widths are written as a min_pulse_width
timing group of pin CLK.

The leakage of a state is the power drawn from VPWR and VPB together, which
the bench ties to one supply, at the DC operating point of each of the
eight CLK, D and Q states, with the internal nodes set from a transient
that stores the state. The operating point runs at a gmin of 1e-15 S,
because the default of 1e-12 S adds about three times the leakage itself.
cell_leakage_power is the mean of the eight states.

The internal energy of an event is the energy drawn from VPWR and VPB
together, which the bench ties to one supply, over its own window, less the
standing power at the end of the window times the window, and less the
load's C·V² on a rising Q, where the supply charges the load.
CLK rise and fall are the mean of the two held states, D rise and fall are
taken with CLK low and with CLK high, and Q's energy is the energy of the
clock rise that switches Q less the held clock rise, so that a tool adding
the clock pin's energy counts the edge once.

4. Liberty
==========

Each cell and corner is one whole library at liberty/CORNER/CELL.lib. Its
first lines say that it is generated and by what, and record the digest of
its data inputs (the device models, the cell's part of the configuration,
the extracted netlist and the kit files read) and of the source tree it was
built from. Table 13 gives the sigma group written beside each nominal
table. Each sigma group carries ``sigma_type : early_and_late``.

.. table:: Table 13. Sigma groups

   =================  ===========================  =====================================
   Nominal table      Sigma group                  Timing groups
   =================  ===========================  =====================================
   cell_rise          ocv_sigma_cell_rise          rising_edge of Q from CLK
   cell_fall          ocv_sigma_cell_fall          rising_edge of Q from CLK
   rise_transition    ocv_sigma_rise_transition    rising_edge of Q from CLK
   fall_transition    ocv_sigma_fall_transition    rising_edge of Q from CLK
   rise_constraint    ocv_sigma_rise_constraint    setup_rising and hold_rising of D
   fall_constraint    ocv_sigma_fall_constraint    setup_rising and hold_rising of D
   =================  ===========================  =====================================

OpenSTA 3.1 looks up constraint sigma under the misspelled group names
ocv_sigma_rise_constraiint and ocv_sigma_fall_constraiint, so it reads a
correctly named constraint sigma without a warning and does not apply it.
Zevar keeps Liberty's own names, ocv_sigma_rise_constraint and
ocv_sigma_fall_constraint. Pin D holds two timing groups from CLK, so the
project's reader picks a constraint table by its timing_type.

5. Proof
========

5.1 Monte Carlo at the unseen points
------------------------------------

The reference for every sigma is a Monte Carlo of the kit's mismatch on the
netlist that the cell stage simulates. Each copy is measured with the bench
and time grid of the nominal tables. Table 14 gives the settings and the
bound of the proof.

.. table:: Table 14. Settings and bound of the proof

   ==================================  =========================================================
   Setting                             Value
   ==================================  =========================================================
   Samples                             200, in 8 decks of 25 copies
   Seed of a deck                      fixed, derived from the cell, arc, corner, point and deck
   Slew of point A                     0.035 ns
   Load of point A                     30 % of the way from load index 4 to load index 5
   Slew of point B                     1.25 ns
   Load of point B                     75 % of the way from load index 5 to load index 6
   Least distance from a grid line     a tenth of an interval, simulated and refined grid
   Bound of a row                      larger of 10 % of the Monte Carlo sigma and 1 ps
   Interval of sigma_MC                95 %, 0.911 to 1.109 times the estimate
   Paired verdict used                 where rho² is at least 0.9
   ==================================  =========================================================

Load indexes count from zero on the simulated grid. Point A lies at 31.6 fF
and point B, in the last load interval, at 119.7 fF on the grid of dfxtp_1.
Point A lies far from the diagonal of the table in index space, at refined
index 2.8 in slew and 8.6 in load, so a table with swapped axes gives
another value there. The committed cell_rise sigma table, made by
``make run`` at commit 682c786, gives 10.5 ps at point A in the proof report
*Proof of sigma at unseen points, tt_025C_1v80* (``zevar proof`` at commit
d69a0c7, and again at 7eb2c1b with the same figures), and the same table
transposed gives 22.4 ps, which the proof misses (tests/test_proof.py). The
proof stops unless a point lies off the simulated and the refined grid in
both axes by at least a tenth of an interval.

``zevar proof`` simulates point A alone, which is what CI runs.
``make proof`` runs ``zevar proof --full``, which simulates both points. Each
verdict is committed beside the Liberty and keyed by a digest of its Monte
Carlo inputs (netlist, bench, kit files, seeds, point, criterion and rule).
A run that does not simulate point B keeps its committed verdicts while
their keys match, and ``zevar verdicts-check`` fails on a committed verdict
whose key no longer matches. In ``make proof`` at commit 81f2b65 the nine
decks of point B took 60.8 s on six workers.

5.2 Criterion
-------------

The Liberty sigma is interpolated at the point as OpenSTA does, bilinear in
the index values. A row passes when the magnitude of sigma_POV less the
Monte Carlo sigma is at most the larger of 10 % of that sigma and 1 ps. The
raw verdict takes the sample sigma sigma_MC of the 200 copies. The 95 %
interval of sigma_MC from the chi-square distribution (0.911 to 1.109 times
the estimate for 200 samples), the mean shift against a nominal run and
the skewness are reported beside each row.

Every row also gives the ratio sigma_POV / sigma_MC. A ratio outside the
interval factors is listed as a finding about the method in the proof
report, whatever the verdict, because the 1 ps floor can pass a small sigma
that sampling cannot explain. Every row of dfxtp_1 at both points lies
within 10 % of its Monte Carlo sigma under either verdict, so the floor
decides no row there.

5.3 Paired prediction
---------------------

Sampling alone makes a correct method miss a 10 % bound at about 5 % of the
rows where sigma exceeds 10 ps, because the standard error of a sigma from
200 samples is 5.0 %. Each deck therefore also prints the kit's draw of
every transistor of every copy before its transient, and the nominal deck
prints the same parameters without a draw. The instance draws are read as
``@m.xdutN.xK.msky130_fd_pr__DEVICE[delvto]``. The draws of
special_nfet_01v8 (toxe, vth0 and voff) live in the instance's own copy of
its model bin, which at the cells' size (W 0.36 µm, L 0.15 µm) is read as
``@xdutN.xK:sky130_fd_pr__special_nfet_01v8__model.1[toxe]``. ngspice makes
a copy only of the bin in use, so a wrong bin stops the run. The width and length of every transistor are read back the same way
and must equal the netlist's.

The linear prediction of a copy is t_nom + Σ (∂t/∂p) Δp over the pairs that
the screening kept, where Δp is the copy's draw less the nominal deck's
value and the sensitivities come from the cell record, bilinear on its
simulated grid at the point. A pair that stands for the vth0 draw of
special_nfet_01v8 is the one stepped through delvto. sigma_lin,draws is the
sample sigma of the prediction over the 200 copies, and sigma_lin,kit its
sigma under the kit's own per-instance variances, evaluated from the kit's
mismatch formula at the read-back sizes. The paired estimate is

   sigma_paired = sigma_MC × sigma_lin,kit / sigma_lin,draws.

Its relative error is about sqrt((1 - rho²)/199), where rho is the
correlation of the measured copies with their prediction, against
sqrt(1/398) for sigma_MC. The verdict used is the paired one where rho² is
at least 0.9 (relative error at most 2.2 %) and the raw one elsewhere, where
the low rho² is listed as a finding about the sensitivities. A row where
the two verdicts differ says so.

The paired figures share no code with the propagation, so a fault there
moves sigma_POV alone. A test holds the prediction of one copy to a hand
calculation from its read-back draws, and another sets one deck's read-back
draws by ``alter`` and ``altermod`` in the nominal section and measures the
same delays and transitions as the Monte Carlo deck within 1 fs.

Table 15 gives the proof of dfxtp_1 at tt_025C_1v80, made by ``make proof``
at commit 81f2b65. Every row uses the paired verdict, and
the two verdicts agree on every row.

.. table:: Table 15. Proof of dfxtp_1 at tt_025C_1v80, sigma in ps

   ===============  =====  =========  ========  ================  =========  ===============  =============  =====  ======  ============
   Quantity         Point  sigma_POV  sigma_MC  Interval          Raw error  sigma_lin,draws  sigma_lin,kit  rho²   Paired  Paired error
   ===============  =====  =========  ========  ================  =========  ===============  =============  =====  ======  ============
   cell_rise        A      10.451     10.799    9.834 to 11.975   -3.2 %     10.804           10.613         0.997  10.609  -1.5 %
   cell_fall        A      8.736      9.228     8.404 to 10.234   -5.3 %     9.178            8.943          0.996  8.992   -2.9 %
   rise_transition  A      7.652      7.461     6.795 to 8.274    +2.6 %     7.499            7.712          0.999  7.674   -0.3 %
   fall_transition  A      5.764      6.160     5.609 to 6.831    -6.4 %     6.112            5.932          0.996  5.978   -3.6 %
   cell_rise        B      66.512     67.329    61.314 to 74.663  -1.2 %     67.097           68.915         0.999  69.154  -3.8 %
   cell_fall        B      64.696     68.185    62.093 to 75.612  -5.1 %     67.774           67.258         0.999  67.666  -4.4 %
   rise_transition  B      28.123     30.569    27.838 to 33.899  -8.0 %     30.701           28.343         0.998  28.221  -0.3 %
   fall_transition  B      21.697     22.124    20.147 to 24.534  -1.9 %     21.882           22.329         0.996  22.576  -3.9 %
   ===============  =====  =========  ========  ================  =========  ===============  =============  =====  ======  ============

5.4 Error budget
----------------

sigma_POV over the paired estimate splits exactly into three measured
factors. The propagation factor is sigma_POV over sigma_fit, the root sum
of squares that the proof takes at the point itself with the fitted device
sigmas, and it holds the error of reading the refined sigma table between
its points. The device fit factor is sigma_fit over sigma_lin,kit, the
fitted variances against the kit's own. The linearisation factor is sigma_MC
over sigma_lin,draws, the copies against their linear prediction on the
same draws, and it also holds the variance of the pairs that the screening
dropped. sigma_POV over sigma_paired is the product of the first two
divided by the third. Sampling is the standard error of the paired estimate,
and screening the greatest share of variance that the screening dropped at
a grid corner. Table 16 gives the budget of each row, from the same run as
Table 15.

.. table:: Table 16. Error budget of dfxtp_1 at tt_025C_1v80

   ===============  =====  ===========  ==========  =============  ================  ==============
   Quantity         Point  Propagation  Device fit  Linearisation  Sampling, paired  Screened share
   ===============  =====  ===========  ==========  =============  ================  ==============
   cell_rise        A      +0.6 %       -2.2 %      -0.0 %         0.4 %             0.09 %
   cell_fall        A      +0.5 %       -2.8 %      +0.6 %         0.5 %             0.11 %
   rise_transition  A      +0.0 %       -0.8 %      -0.5 %         0.3 %             0.23 %
   fall_transition  A      +0.0 %       -2.8 %      +0.8 %         0.5 %             0.28 %
   cell_rise        B      +0.3 %       -3.7 %      +0.3 %         0.2 %             0.09 %
   cell_fall        B      +0.2 %       -4.0 %      +0.6 %         0.2 %             0.11 %
   rise_transition  B      +0.0 %       -0.8 %      -0.4 %         0.3 %             0.23 %
   fall_transition  B      +0.0 %       -2.8 %      +1.1 %         0.4 %             0.28 %
   ===============  =====  ===========  ==========  =============  ================  ==============

The device fit is the largest term. The fitted variances give a sigma 0.8
to 4.0 % under the kit's at both points, so sigma_POV runs low by that much
before any other error. Linearisation stays within -0.5 to +1.1 %, and the
screening drops at most 0.28 % of the variance, which moves a sigma by at
most 0.14 %. Reading the refined table costs at most 0.6 %. Sampling, 5.0 %
for sigma_MC, falls to 0.2 to 0.5 % for the paired estimate, since rho² lies
between 0.996 and 0.999.

5.5 The sum-of-sigmas fault
---------------------------

The planted fault sums standard deviations in the propagation. Table 17
gives the proof with it, made by ``make propagate liberty`` and
``make proof-compare`` on a copy of the same working tree with
tests/faults/sum_of_sigmas.patch applied and the Monte Carlo of both points
in its build folder. sigma_MC and every paired figure are those of Table 15.

.. table:: Table 17. Proof of dfxtp_1 with the sum-of-sigmas fault

   ===============  =====  ==============  =========  ============  =======
   Quantity         Point  sigma_POV (ps)  Raw error  Paired error  Verdict
   ===============  =====  ==============  =========  ============  =======
   cell_rise        A      22.060          +104.3 %   +107.9 %      miss
   cell_fall        A      20.391          +121.0 %   +126.8 %      miss
   rise_transition  A      7.779           +4.3 %     +1.4 %        pass
   fall_transition  A      5.982           -2.9 %     +0.1 %        pass
   cell_rise        B      97.139          +44.3 %    +40.5 %       miss
   cell_fall        B      90.245          +32.4 %    +33.4 %       miss
   rise_transition  B      28.243          -7.6 %     +0.1 %        pass
   fall_transition  B      21.806          -1.4 %     -3.4 %        pass
   ===============  =====  ==============  =========  ============  =======

Both delays miss at both points under the raw and the paired verdict. The
fault moves the transitions by 1.7 % or less at the points, because one pair
carries nearly all of their variance there, so the sum of standard
deviations hardly differs from the root sum of squares.

5.6 Candidate Liberty and verdict
---------------------------------

The proof reads the candidate Liberty, which the writer makes with every
sigma group. The library proper is written from the same records, and a
sigma group enters it only where the verdicts hold a passing row for its
present values at every point of its proof, a miss being tested first. Its
groups are the candidate's, byte for byte.

A miss leaves that quantity's sigma out of the Liberty. ``zevar proof`` and
``zevar proof-compare`` fail on a miss unless signoff/pending lists the
quantity under its key with the error of the verdict used, and a
device-check miss is held to the same rule by ``zevar devices-check``. They
also fail where a verdict kept from the committed file judged another sigma
table than the candidate now holds, because that sigma stands unproved, and
the delay misses are printed before any failure of the constraint proof.

5.7 Setup and hold
------------------

The constraint proof runs the same 200 samples, 8 decks of 25 copies with
seeds derived from the cell, the arc D_setup_hold_CLK_rise, the corner, the
point and the deck. Each copy of a deck has its own data source and the
copies share the clock, so that one transient tests every copy at its own
offset. Each copy's constraint is found by the regula falsi of section 3.3
on the push-out criterion, against that copy's own relaxed delay, and all
copies narrow in the same transients. A copy's bracket is centred on the
nominal constraint at the point, which one copy of the nominal section
finds from the cell stage's brackets, and its half width is 20 ps plus
40 ps for each nanosecond of the clock's and the data's slew together. A
bracket is grown by its width where an end lies on the wrong side, at most
four times, and every bracket closes to 0.05 ps within 30 transients. The
deck's time grid is the cell stage's, fine around the expected Q edge of
every copy from that copy's own relaxed run, because at slow clocks the
copies' edges spread by more than one window. A copy whose edge at its
constraint falls off its window fails the deck. The kit's draws are read
back before the first transient and after the last, and the deck fails
unless they agree.

Table 18 gives the constraint points. Each lies off the table's grid, the
sensitivity grid and its refinement in both axes by at least a tenth of an
interval. Point B lies in the last interval of both axes and point C in the
first interval of both axes of the sensitivity grid. They run in
``make proof`` only. In ``zevar proof --full`` on the working tree that
became commit 4bf1dab the 24 decks took 5,138 s on six workers while two
other cores ran the cell stage, with 27 to 31 transients a deck at A, 32 to
35 at B and 25 to 27 at C. CI keeps their committed verdicts while their
keys match, and ``zevar verdicts-check`` fails on a stale one.

.. table:: Table 18. Constraint points

   =====  =============  ===========
   Point  CLK slew (ns)  D slew (ns)
   =====  =============  ===========
   A      0.35           0.13
   B      1.2            1.35
   C      0.0979         0.0864
   =====  =============  ===========

The sigma is read from the candidate's 5x7 tables, bilinear in the related
and constrained pin transitions, and judged by the rule of section 5.2 with
the paired estimate of section 5.3, whose prediction takes the constraint
sensitivities of the cell record, bilinear on the sensitivity grid at the
point. Table 19 gives the result, from reports/proof_setup_hold_tt_025C_1v80.md
(``zevar proof --full`` at commit 4bf1dab).

.. table:: Table 19. Setup and hold proof of dfxtp_1 at tt_025C_1v80, sigma in ps

   ==========  =====  =========  ========  =================  =========  =====  ======  ============
   Quantity    Point  sigma_POV  sigma_MC  Interval           Raw error  rho²   Paired  Paired error
   ==========  =====  =========  ========  =================  =========  =====  ======  ============
   setup_rise  A      21.227     21.913    19.955 to 24.300   -3.1 %     0.998  21.418  -0.9 %
   setup_fall  A      21.263     21.624    19.692 to 23.979   -1.7 %     0.999  21.677  -1.9 %
   hold_rise   A      19.974     21.247    19.349 to 23.562   -6.0 %     0.999  20.606  -3.1 %
   hold_fall   A      17.829     19.044    17.342 to 21.118   -6.4 %     0.999  18.574  -4.0 %
   setup_rise  B      91.282     100.605   91.617 to 111.563  -9.3 %     0.999  94.908  -3.8 %
   setup_fall  B      65.299     73.997    67.386 to 82.057   -11.8 %    0.998  68.595  -4.8 %
   hold_rise   B      87.331     96.194    87.600 to 106.672  -9.2 %     0.999  91.182  -4.2 %
   hold_fall   B      58.024     63.991    58.274 to 70.961   -9.3 %     0.996  59.765  -2.9 %
   setup_rise  C      9.399      9.654     8.791 to 10.705    -2.6 %     0.998  9.287   +1.2 %
   setup_fall  C      10.374     11.086    10.096 to 12.294   -6.4 %     0.996  10.685  -2.9 %
   hold_rise   C      8.324      8.578     7.812 to 9.512     -3.0 %     0.999  8.127   +2.4 %
   hold_fall   C      7.017      7.500     6.830 to 8.317     -6.4 %     0.996  7.027   -0.1 %
   ==========  =====  =========  ========  =================  =========  =====  ======  ============

Every row uses the paired verdict and passes. At point B the raw errors lie
between -9.2 and -11.8 %, so the raw verdict of setup_fall misses and the
ratio sigma_POV / sigma_MC of all four rows lies under the interval, each a
finding of the report. The paired errors there are -2.9 to -4.8 %, and the
budget of the report puts -3.6 to -4.1 % of them on the device fit, the
fitted variances against the kit's, as for the delays. Reading the refined
table adds +2.2 to +5.3 % at point A, which lies in a wide interval of the
sensitivity grid, and +0.2 to +0.9 % at point C. At point C the copies'
sigma lies 2.7 to 5.4 % under that of their linear prediction (the
linearisation factor) for three of the four quantities. A test sets two
copies of the nominal section in one deck at the point of the sensitivity
grid at CLK 0.12 ns and D 0.5 ns and finds each constraint of the cell
stage's tables within 0.1 ps.

5.8 Nominal tables between grid points
--------------------------------------

``zevar proof --full`` also runs the cell stage's own searches, with the
configured brackets, at points between the grid points of the setup, hold
and pulse-width tables, and writes them beside the library proper in
CELL.between.json under a digest of their inputs: the netlist, the kit's
section, both benches, the runner and the kit reader, the search settings
and the points. ``zevar between`` runs them alone. ``zevar verdicts-check``
reads each committed nominal table at those points as OpenSTA reads it,
bilinear for a constraint and linear in the clock slew for a pulse width,
and fails when the table less the direct run exceeds the larger of 5 % of
the direct run and 2 ps, when a point lies within a tenth of an interval of
a grid line, and when the file is missing, garbled or keyed to other inputs.
The constraint points are A, B and C, the four points where the 3x3 tables
missed, and five points chosen after the grid was fixed so that every
interval of each axis holds one. The pulse-width slews are the three where
the table of three slews missed, two chosen with them, and two chosen after
the grid was fixed so that every interval holds one.

Table 20 gives the largest error against its bound of each table, from
reports/between_sky130_fd_sc_hd__dfxtp_1_tt_025C_1v80.md (``zevar proof --full`` at commit 4bf1dab).

.. table:: Table 20. Largest error of each table between its grid points

   ====================  ============  =========  ==========  =========  ========  =====
   Table                 Point (ns)    Liberty    Direct run  Error      Bound     Share
   ====================  ============  =========  ==========  =========  ========  =====
   setup_rise            0.55 by 0.6   104.31 ps  105.72 ps   -1.41 ps   5.29 ps   0.27
   setup_fall            0.8 by 0.05   -4.93 ps   -5.58 ps    +0.66 ps   2.00 ps   0.33
   hold_rise             0.55 by 0.6   -69.08 ps  -70.47 ps   +1.40 ps   3.52 ps   0.40
   hold_fall             0.04 by 0.04  -36.88 ps  -35.93 ps   -0.96 ps   2.00 ps   0.48
   min pulse width high  1.0           391.43 ps  405.00 ps   -13.58 ps  20.25 ps  0.67
   min pulse width low   0.1           262.05 ps  256.44 ps   +5.61 ps   12.82 ps  0.44
   ====================  ============  =========  ==========  =========  ========  =====

Every one of the 62 rows passes, and the largest error takes two thirds of
its bound. A constraint point is given as clock slew by data slew, and the
share is the error over the bound.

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
plain netlist and 10 % for an extracted one. Table 21 gives the figure of
dfxtp_1 on each netlist and the run that made it.

.. list-table:: Table 21. Median error against the kit's tables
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
