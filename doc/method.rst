=============
Zevar method
=============

1. Operating conditions and netlists
====================================

Zevar characterises cells at the typical process and 1.80 V. The nominal
device models come from section ``tt`` of the kit's combined model library
and the mismatch Monte Carlo from section ``tt_mm`` of the same file. Units
and thresholds are read from the header of the kit's shipped
``tt_025C_1v80`` Liberty when a library is written. No table value is read
from a shipped Liberty.

Cells are simulated on the C-only extraction of the kit's layout, which
``zevar netlists`` writes to netlists/CELL.spice from ``signoff extract``.
This departs from the plan, which named the kit's plain netlist. The plain
netlist gives its transistors no drain and source areas, so its junction
capacitance is missing and its delays lie 29 to 38 % (median of each delay
table) under the kit's own tables. Its median error over the dfxtp_1 delay
and transition tables is 24.9997 %, against the 25 % that the
specification allows for plain netlists, so the last digits of a table
decide the gate. The extracted netlist gives 5.17 % against the 10 %
allowed for extracted netlists.

Both figures are the ``reference`` figure of ``signoff run``. The plain one
comes from ``zevar cells``, ``zevar propagate`` and ``zevar liberty`` at
commit 2323ba5 with the ``netlists`` key taken out of config/library.toml,
judged by ``signoff run signoff/zevar.toml --only reference,arcs`` with
``parasitics = "c"`` taken out. The extracted one comes from ``make run`` and
``signoff run signoff/zevar.toml`` at the same commit. The signoff
configuration sets ``parasitics = "c"``, so the arcs that signoff simulates
again use the same netlist as the cell stage.

2. Device stage
===============

2.1 Design and biases
---------------------

Each device is measured on the incomplete 3x3 factorial design in 1/W and
1/L of Drennan, *Integrated Circuit Device Mismatch Modeling and
Characterization for Analog Circuit Design*, §3.7.2. nfet_01v8 and
pfet_01v8_hvt use L of 0.15, 0.29 and 4.0 µm and W of 0.42, 0.79 and
7.0 µm. special_nfet_01v8 exists only in a small box, so its design is the
full 3x3 grid of L 0.15, 0.165 and 0.18 µm and W 0.36, 0.39 and 0.42 µm,
with an area term alone. Held-out geometries never enter a fit.

Every geometry is measured at three drain, four gate and three body levels
in the common-source connection, with signs reversed for the pFETs. The gate
levels come from a nominal sweep at 0.1 V drain for each geometry and body
level. They are the gate voltage where gm/ID has fallen to 80 % of its peak
on the strong-inversion side, the voltage of peak gm, the midpoint from
there to 1.8 V, and 1.8 V.

2.2 Kit Monte Carlo and sensitivities
-------------------------------------

The kit's mismatch Monte Carlo runs 1000 instances a geometry, in four decks
of 250 with a fixed seed each, derived from the device, geometry and deck
names. The responses are ln(ID) and gm/ID at every bias. A matched pair is
the difference of two independent instances, so a pair variance is twice
the single-device variance.

Sensitivities are central differences on one nominal instance. Each of the
nine parameters of Table 7 of the plan has its own ngspice handle, and each
``altermod`` line sets one parameter, because ngspice 45 sets only the first
of two. Every handle that stands for a kit draw is checked against the same
step made on the kit's own parameter, with the kit's ``AGAUSS`` replaced by
a fixed value in a copy of its subcircuit. The bound is 2 %.

2.3 Fit
-------

The fit has two steps. At each geometry the pair variances are fitted to
E = S P by bounded Levenberg-Marquardt in lmfit, with each point weighted by
its sampling variance 2E²/(n - 1). Handles whose weighted squared
sensitivity columns correlate above 0.95 are merged into the first before
the fit, and the merged variance is reported as a threshold-equivalent
variance. The report gives each variance with its standard error, and an
analysis of variance in the short form of Drennan Table 5.4.

The weights are absolute sampling variances, so the covariance of the fit is
never scaled below them. It is scaled up by the residual mean square only
where that exceeds one. Every bias of a geometry is measured on the same
1000 instances, so their common sampling error moves all points together and
never shows in the residuals. The stated standard error of each variance is
therefore the larger of the asymptotic error and the spread of 200 refits on
instances drawn again with replacement, with a fixed seed for each device
and geometry. On a synthetic device with known variances this error lies
within a factor of 1.5 of the spread of fits over 300 fresh Monte Carlo runs
(tests/test_bpv.py), where the residual mean square alone states errors 14
to 47 times too small.

A merge plays the member back through its leader's column, which is right
only while the two columns stay in proportion at every bias. Each correlated
member is therefore also fitted apart on every point, and it stays a
parameter of its own where an F-test at the 0.05 level of that fit against
the merged one supports it at every geometry where its column is not zero.
In a sensitivity run of special_nfet_01v8 at W 0.40 µm, L 0.17 µm, one
sigma of the kit's toxe draw moves gm/ID at Vd 0.1 V and Vg 1.8 V as a
threshold shift of 21.1 mV would, and near threshold as one of 10.9 mV.
Its toxe is therefore fitted apart. The tox of nfet_01v8 and the merges of
pfet_01v8_hvt fail the test at most geometries and stay merged.

The linear propagation that the fit inverts does not hold at every bias.
Near threshold, gm/ID bends over the spread of the kit's voff draw of
special_nfet_01v8, and at W 0.36 µm, L 0.15 µm its variance there departs
from the linear one by -11.6 to -19.9 % (the linearity screen of the fit
report, made by ``zevar devices`` at commit fc70c97). After a first fit, each handle with a real effect is
therefore stepped by ±√3 times its fitted sigma, and the three-point
Gauss-Hermite variance is compared with the linear one. A response point
whose departure exceeds 4.5 %, one sampling standard deviation of a
variance from 1000 instances, is dropped and the geometry is fitted again.
The dropped points are listed in the fit report.

A geometry law is then fitted to each parameter's variances over the
geometries, weighted by their standard errors. It is the base scaling of
the parameter times (1 + a/L)²(1 + b/W)²(1 + c/(WL))², and each of a, b and c
is kept only where an F-test at the 0.05 level supports it. A parameter
reaches the cell stage only when its variance at some cell geometry exceeds
twice its standard error and its share of the electrical variance reaches
1 % at some bias.

2.4 Checks
----------

Recovery compares each fitted sigma with the kit's own mismatch formula at
every fitted geometry. A merged parameter is compared with the same
threshold-equivalent sum of the kit's draws. Playback draws the fitted model
per instance in ngspice and compares its sigma at every bias with the kit's
Monte Carlo at held-out geometries. CI runs playback at nfet_01v8 and
pfet_01v8_hvt W 0.64 µm L 0.15 µm and special_nfet_01v8 W 0.40 µm L 0.17 µm.
Both checks hold sigma to 10 %.

3. Cell stage
=============

3.1 Grid and stimulus
---------------------

Delay and transition tables have seven input slews, log-spaced from 0.01 to
1.5 ns, and seven loads, log-spaced from 0.5 fF to max_capacitance.
max_capacitance is the largest load at which both output transitions stay
under 1.5 ns, searched at the 1.5 ns input slew with a counted number of
bisections. At max_capacitance the output transition moves by less than
0.1 % over the input slews, and every entry of the nominal tables is checked
against the limit.

The clock is a straight ramp whose 20 % to 80 % time equals the table slew.
D changes with a fixed fast edge in the clock's low phase. The first clock
edge sets Q low, the second launches Q rise and the third Q fall, so both
output edges are measured in one transient. Delay runs from 50 % of CLK to
50 % of Q and transition from 20 % to 80 % of Q. ngspice time points are
pinned by a quiet PWL source on a fixed grid around the expected crossings,
because the free time step made the differences of ±σ steps noisy by up to
0.5 ps. A copy whose crossing leaves the grid's window fails its job.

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
batch ends with a null step after all restores. A batch whose null step
moves any quantity by more than 0.01 ps fails.

The pairs are screened once per arc at the four corners of the grid. The
pairs kept carry at least 99.5 % of the variance at every corner, and the
share dropped is reported as a bound on the error it causes.

The variance of a quantity is

   sigma_t² = Σ_i Σ_k (∂t/∂p_ik)² sigma_k²(W_i, L_i),

Drennan Eq. 3.21 with no correlation between transistors. Standard
deviations are never summed. The sigma tables are written on a refined grid
that halves every interval of the simulated grid at its arithmetic midpoint,
13x13 for delays and transitions. The sensitivities are interpolated
linearly onto the refined grid and the root sum of squares is taken there,
because sigma itself is convex between points. Arithmetic midpoints keep
proof point A (slew 0.035 ns) off the refined grid, where geometric
midpoints would put it on a grid line.

4. Liberty
==========

Each cell and corner is one whole library at liberty/CORNER/CELL.lib. Its
first lines say that it is generated and by what, and record the digest of
its data inputs (the device models, the cell's part of the configuration,
the extracted netlist and the kit files read) and of the source tree it was
built from. Sigma is written as ocv_sigma_cell_rise, ocv_sigma_cell_fall,
ocv_sigma_rise_transition and ocv_sigma_fall_transition, each with
``sigma_type : early_and_late``.

OpenSTA 3.1 looks up constraint sigma under the misspelled group names
ocv_sigma_rise_constraiint and ocv_sigma_fall_constraiint, so it reads a
correctly named constraint sigma without a warning and does not apply it.
Zevar keeps Liberty's own names. This release writes no constraint.

5. Proof
========

The reference for every sigma is a 200-sample Monte Carlo of the kit's
mismatch on the same netlist, in 8 decks of 25 copies, each deck with a
fixed seed derived from the cell, arc, corner, point and deck names. Each
copy is measured with the bench and time grid of the nominal tables. Point A
lies at slew 0.035 ns and 30 % of the way from load index 4 to load index 5
of the simulated grid, counted from zero, which is 31.6 fF for dfxtp_1. It
lies far from the diagonal of the table in index space, at refined index 2.8
in slew and 8.6 in load, so a table with swapped axes gives another value
there. The committed cell_rise sigma reads 10.5 ps at point A, and the same
table transposed reads 22.4 ps, which the proof misses (tests/test_proof.py). The proof stops unless the point
lies off the simulated and the refined grid in both axes by at least a tenth
of an interval.

The Liberty sigma is interpolated at the point as OpenSTA does, bilinear in
the index values. A point passes when the magnitude of sigma_POV - sigma_MC
is at most the larger of 10 % of sigma_MC and 1 ps. The 95 % interval of sigma_MC from the
chi-square distribution (0.911 to 1.109 times the estimate for 200 samples),
the mean shift against a nominal run and the skewness are reported beside
each row.

A miss leaves that quantity's sigma out of the Liberty. ``zevar proof`` and
``zevar proof-compare`` fail on a miss unless signoff/pending lists the
quantity under its key with the measured error, and a device-check miss is
held to the same rule by ``zevar devices-check``.

The proof reads the candidate Liberty, which the writer makes with every
sigma group. The library proper is written from the same records, and a
sigma group enters it only where the proof record holds a passing row for
its present values at every point, a miss being tested first. Its groups
are the candidate's, byte for byte.

Every row also gives the ratio sigma_POV / sigma_MC. A ratio outside the
interval factors is listed as a finding about the method in the proof
report, whatever the verdict, because the 1 ps floor can pass a small
sigma that sampling cannot explain. At point A every transition sigma of
dfxtp_1 lies above 5 ps, so the floor no longer decides any row there.

6. Sign-off and the pending list
================================

``signoff run signoff/zevar.toml`` judges the committed Liberty, rebuilds
nothing itself, and compares the views that CI has just built with the
committed ones through ``[[rebuilt]]``. The planted fault
``sum_of_sigmas`` patches the propagation to sum standard deviations, reruns
the propagation and the Liberty, and must make ``make proof-compare`` print
a proof miss.

signoff/pending holds every cell, arc, corner, study and fault of the plan
that is not built yet, and every check miss that stands with its measured
error. ``zevar pending --check`` fails when a row names an accuracy gate
(the kit median, the unseen points or the timed paths), so such a gate can
never be listed away.
