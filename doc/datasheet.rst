=================
Zevar datasheet
=================

1. Library
==========

This release holds one library, sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80
(typical process, 1.80 V, 25 °C), at
liberty/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.lib. It carries the nominal
clock-to-Q delay and transition tables of CLK rise to Q rise and fall and
the setup and hold tables of D to CLK rise, each with its LVF sigma, the CLK
minimum pulse width, the leakage of each state, the internal energy of each
pin, the capacitance of CLK and D and the max_capacitance of Q. Every figure
below comes from ``make run`` followed by ``zevar publish`` at commit
682c786, unless its sentence names another run.

The cell is simulated on the C-only extraction of the kit's layout, as
section 7 of the Zevar method explains.

2. Device models
================

The device models hold the single-device variance of each carried process
parameter with its geometry law. Table 1 gives the carried parameters and
their sigma at the smallest cell geometry, from reports/device_fit.md.

.. table:: Table 1. Carried parameters and their sigma at L 0.15 µm

   ==================  =========  ==========  ===========================
   Device              Parameter  W (µm)      Sigma
   ==================  =========  ==========  ===========================
   nfet_01v8           Vfb        0.42        53.2 mV
   pfet_01v8_hvt       Vfb        0.42        21.7 mV
   special_nfet_01v8   Vfb        0.36        15.3 mV
   special_nfet_01v8   tox        0.36        0.0595 nm
   special_nfet_01v8   voff       0.36        29.5 mV
   ==================  =========  ==========  ===========================

The Vfb of nfet_01v8 is threshold-equivalent, with the toxe handle merged
into it, because an F-test of fitting tox apart supports it at only two of
seven geometries. The toxe of special_nfet_01v8 moves gm/ID in strong
inversion about twice as much as a threshold shift of the same effect near
threshold, so it is fitted as a parameter of its own. Every carried
parameter now stands for a draw of the kit.

Table 2 gives the worst error of each device check against the 10 % bound,
from reports/device_checks.md (``zevar devices-check``).

.. table:: Table 2. Worst error of the device checks

   ==================  ========================  ===========  ======
   Device              Check                     Worst error  Result
   ==================  ========================  ===========  ======
   nfet_01v8           recovery of Vfb           -4.1 %       pass
   nfet_01v8           playback, ln(ID)          -0.7 %       pass
   nfet_01v8           playback, gm/ID           -1.7 %       pass
   pfet_01v8_hvt       recovery of Vfb           -0.8 %       pass
   pfet_01v8_hvt       playback, ln(ID)          +2.0 %       pass
   pfet_01v8_hvt       playback, gm/ID           +2.8 %       pass
   special_nfet_01v8   recovery of Vfb (vth0)    +6.2 %       pass
   special_nfet_01v8   recovery of tox (toxe)    -3.2 %       pass
   special_nfet_01v8   recovery of voff          -2.1 %       pass
   special_nfet_01v8   playback, ln(ID)          -4.4 %       pass
   special_nfet_01v8   playback, gm/ID           -5.7 %       pass
   ==================  ========================  ===========  ======

Playback runs at the held-out geometries of CI, W 0.64 µm and L 0.15 µm for
nfet_01v8 and pfet_01v8_hvt and W 0.40 µm and L 0.17 µm for
special_nfet_01v8.

3. sky130_fd_sc_hd__dfxtp_1
===========================

3.1 Pins
--------

Table 3 gives the pin figures of the cell.

.. table:: Table 3. Pin figures

   ====  ======================  ===========  ===========
   Pin   Figure                  Rise         Fall
   ====  ======================  ===========  ===========
   CLK   capacitance             2.036 fF     2.022 fF
   D     capacitance             1.809 fF     1.829 fF
   Q     max_capacitance         141.3 fF
   ====  ======================  ===========  ===========

max_capacitance is the largest load at which both output transitions of Q
stay under 1.5 ns. The cell's area, from the kit's LEF, is 20.0192 µm².

3.2 Clock-to-Q
--------------

Table 4 gives the nominal delay and transition with their sigma at two grid
points of the tables, read from the Liberty.

.. table:: Table 4. Clock-to-Q at two grid points

   ================  =======  =========  =========  =========
   Quantity          Slew     Load       Nominal    Sigma
   ================  =======  =========  =========  =========
   cell_rise         53 ps    3.28 fF    310.9 ps   8.79 ps
   cell_fall         53 ps    3.28 fF    318.3 ps   7.13 ps
   rise_transition   53 ps    3.28 fF    52.4 ps    1.02 ps
   fall_transition   53 ps    3.28 fF    30.2 ps    0.70 ps
   cell_rise         282 ps   21.5 fF    518.8 ps   17.67 ps
   cell_fall         282 ps   21.5 fF    453.5 ps   16.84 ps
   rise_transition   282 ps   21.5 fF    241.9 ps   5.18 ps
   fall_transition   282 ps   21.5 fF    102.1 ps   3.94 ps
   ================  =======  =========  =========  =========

Of the 32 transistor and parameter pairs, 15 are kept by the screening at
the grid corners, and the dropped share of the variance is at most 0.28 %
(fall_transition). The clock inverter's pull-down X23 carries most of the
delay variance at slow clock edges.

3.3 Setup, hold, pulse width, leakage and energy
------------------------------------------------

Table 5 gives the constraints, the minimum pulse widths and the leakage at
the fastest edges, read from the Liberty that ``zevar cells``,
``zevar propagate``, ``zevar liberty``, ``zevar proof --full`` and
``zevar publish`` wrote from the sources of commit 4bf1dab. The setup and
hold tables take 11 clock slews by 8 data slews from 0.01 to 1.5 ns, close
together at fast edges, and their sigma tables 5x7 on the sensitivity grid
of section 3.3 of the Zevar method and its midpoints. The CLK minimum pulse
width takes five clock slews, 0.01, 0.13, 0.35, 0.65 and 1.5 ns. The sigma
is proved at three points in section 4.2.

.. table:: Table 5. Constraints, pulse widths and leakage with 0.01 ns edges

   =====================================  ============
   Figure                                 Value
   =====================================  ============
   setup, D rise                          73.2 ps
   setup, D fall                          114.1 ps
   hold, D rise                           -31.5 ps
   hold, D fall                           -33.5 ps
   CLK minimum pulse width, high          161.6 ps
   CLK minimum pulse width, low           235.5 ps
   cell_leakage_power, mean of 8 states   15.27 pW
   =====================================  ============

Between their grid points the setup, hold and pulse-width tables, read as
OpenSTA reads them, stay within the larger of 5 % and 2 ps of direct runs of
the same bench at twelve constraint points and seven clock slews, from
reports/between_sky130_fd_sc_hd__dfxtp_1_tt_025C_1v80.md (``zevar proof
--full`` at commit 4bf1dab). The largest error against its bound is
-13.58 ps against 20.25 ps, the high pulse at a clock slew of 1.0 ns, and
the largest of a constraint is -0.96 ps against 2 ps, hold_fall at 0.04 ns
of both slews.

4. Proof
========

4.1 Clock to Q
--------------

Table 6 gives the proof at point A, slew 0.035 ns and load 31.61 fF, from
reports/proof_tt_025C_1v80.md (``make run`` at commit d69a0c7, the first
with point A at 30 % of load interval 4 to 5). sigma_MC is the standard
deviation of a 200-sample Monte Carlo of the kit's mismatch, and the
interval is its 95 % interval.

.. table:: Table 6. Proof at point A

   ================  =========  =========  ================  =======  ======
   Quantity          sigma_POV  sigma_MC   Interval          Error    Result
   ================  =========  =========  ================  =======  ======
   cell_rise         10.451 ps  10.799 ps  9.834 to 11.975   -3.2 %   pass
   cell_fall         8.736 ps   9.228 ps   8.404 to 10.234   -5.3 %   pass
   rise_transition   7.652 ps   7.461 ps   6.795 to 8.274    +2.6 %   pass
   fall_transition   5.764 ps   6.160 ps   5.609 to 6.831    -6.4 %   pass
   ================  =========  =========  ================  =======  ======

Every sigma_POV lies inside the 95 % interval of its Monte Carlo sigma, with
ratios of 0.936 to 1.026. Every sigma at point A lies above 5 ps, so the
1 ps floor of the criterion decides no row there. Point B, in the last
interval of the table, passes too, and reports/proof_tt_025C_1v80.md gives
both points with their paired estimates.

4.2 Setup and hold
------------------

Table 7 gives the proof of setup and hold at constraint point A (CLK slew
0.35 ns, D slew 0.13 ns), point B (1.2 ns and 1.35 ns, in the last interval
of both axes) and point C (0.0979 ns and 0.0864 ns, in the first interval
of both axes of the sensitivity grid), from
reports/proof_setup_hold_tt_025C_1v80.md (``zevar proof --full`` at commit
4bf1dab). The verdict uses the paired estimate of the same 200-sample Monte
Carlo, since rho² lies between 0.996 and 0.999 on every row.

.. table:: Table 7. Setup and hold proof, sigma in ps

   ==========  =====  =========  ========  =======  ======
   Quantity    Point  sigma_POV  Paired    Error    Result
   ==========  =====  =========  ========  =======  ======
   setup_rise  A      21.227     21.418    -0.9 %   pass
   setup_fall  A      21.263     21.677    -1.9 %   pass
   hold_rise   A      19.974     20.606    -3.1 %   pass
   hold_fall   A      17.829     18.574    -4.0 %   pass
   setup_rise  B      91.282     94.908    -3.8 %   pass
   setup_fall  B      65.299     68.595    -4.8 %   pass
   hold_rise   B      87.331     91.182    -4.2 %   pass
   hold_fall   B      58.024     59.765    -2.9 %   pass
   setup_rise  C      9.399      9.287     +1.2 %   pass
   setup_fall  C      10.374     10.685    -2.9 %   pass
   hold_rise   C      8.324      8.127     +2.4 %   pass
   hold_fall   C      7.017      7.027     -0.1 %   pass
   ==========  =====  =========  ========  =======  ======

At point B the raw sample sigma lies 10.1 to 13.3 % above sigma_POV, outside
its interval, while the paired estimate lies 3.0 to 5.0 % above it. The
report gives both with the budget of each row. The constraint sigma is
written as ocv_sigma_rise_constraint and ocv_sigma_fall_constraint, which
OpenSTA 3.1 reads without applying, because it looks them up under the
misspelled names ocv_sigma_rise_constraiint and ocv_sigma_fall_constraiint.

5. Agreement with ngspice and the kit
=====================================

``signoff run signoff/zevar.toml`` at commit 682c786 ended in SIGNOFF OPEN,
with every failing item on the pending list. Its ngspice runs agree with the
tables at every point it simulated, within 5 % or 2 ps. The median error of
the delay and transition tables against the kit's own tt_025C_1v80 tables is
5.17 %, against the 10 % allowed for an extracted netlist. The planted
sum-of-sigmas fault made the proof at point A miss, as it must.
