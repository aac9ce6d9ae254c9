=================
Zevar datasheet
=================

1. Library
==========

This release holds one library, sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80
(typical process, 1.80 V, 25 °C), at
liberty/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.lib. It carries the nominal
clock-to-Q delay and transition tables of CLK rise to Q rise and fall, their
LVF sigma, the capacitance of CLK and D and the max_capacitance of Q. Every
figure below comes from ``make run`` followed by ``zevar publish`` at commit
fc70c97, unless its sentence names another run.

The cell is simulated on the C-only extraction of the kit's layout, as
section 1 of the Zevar method explains. Setup, hold, pulse width, leakage
and internal power follow in release 3 and stand in signoff/pending.

2. Device models
================

The device models hold the single-device variance of each carried process
parameter with its geometry law. Table 1 gives the carried parameters and
their sigma at the smallest cell geometry, from reports/device_fit.md.

.. table:: Table 1. Carried parameters and their sigma at L 0.15 µm

   ==================  =========  ==========  ===========================
   Device              Parameter  W (µm)      Sigma
   ==================  =========  ==========  ===========================
   nfet_01v8           Vfb        0.42        53.9 mV
   pfet_01v8_hvt       Vfb        0.42        22.1 mV
   pfet_01v8_hvt       tox        0.42        1.12 pm
   special_nfet_01v8   Vfb        0.36        21.0 mV
   special_nfet_01v8   Nsub (k1)  0.36        0.0125 V^0.5
   special_nfet_01v8   voff       0.36        28.4 mV
   ==================  =========  ==========  ===========================

The Vfb of nfet_01v8 and special_nfet_01v8 is threshold-equivalent, with
the toxe handle merged into it. The tox of pfet_01v8_hvt and the Nsub of
special_nfet_01v8 stand for no draw of their own in the kit. The first
absorbs the bending of gm/ID in strong inversion, and the second is the
body-effect part of the kit's toxe draw. Both are kept because the carry
rule keeps them, and both are listed as known misses in the tests.

Table 2 gives the worst error of each device check against the 10 % bound,
from reports/device_checks.md (``zevar devices-check``).

.. table:: Table 2. Worst error of the device checks

   ==================  ========================  ===========  ======
   Device              Check                     Worst error  Result
   ==================  ========================  ===========  ======
   nfet_01v8           recovery of Vfb           -2.8 %       pass
   nfet_01v8           playback, ln(ID)          +0.7 %       pass
   nfet_01v8           playback, gm/ID           +1.1 %       pass
   pfet_01v8_hvt       recovery of Vfb           -1.2 %       pass
   pfet_01v8_hvt       playback, ln(ID)          +2.4 %       pass
   pfet_01v8_hvt       playback, gm/ID           +2.4 %       pass
   special_nfet_01v8   recovery of Vfb           -8.6 %       pass
   special_nfet_01v8   recovery of voff          -5.9 %       pass
   special_nfet_01v8   playback, ln(ID)          -7.7 %       pass
   special_nfet_01v8   playback, gm/ID           -20.7 %      miss
   ==================  ========================  ===========  ======

The gm/ID playback of special_nfet_01v8 misses at W 0.40 µm, L 0.17 µm and
Vd 0.1 V, Vg 1.8 V, Vb 0 V. Merging toxe into Vfb, which the plan's merge
rule requires, removes toxe's effect on gm/ID in strong inversion. The miss
stands in signoff/pending with its figure.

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
   cell_rise         53 ps    3.29 fF    311.0 ps   8.90 ps
   cell_fall         53 ps    3.29 fF    318.3 ps   7.20 ps
   rise_transition   53 ps    3.29 fF    52.5 ps    1.03 ps
   fall_transition   53 ps    3.29 fF    30.2 ps    0.71 ps
   cell_rise         282 ps   21.6 fF    519.5 ps   17.90 ps
   cell_fall         282 ps   21.6 fF    453.8 ps   17.05 ps
   rise_transition   282 ps   21.6 fF    242.9 ps   5.22 ps
   fall_transition   282 ps   21.6 fF    102.5 ps   3.99 ps
   ================  =======  =========  =========  =========

Of the 44 transistor and parameter pairs, 15 are kept by the screening at
the grid corners, and the dropped share of the variance is at most 0.28 %
(fall_transition). The clock inverter's pull-down X23 carries most of the
delay variance at slow clock edges.

4. Proof
========

Table 5 gives the proof at point A, slew 0.035 ns and load 1.881 fF, from
reports/proof_tt_025C_1v80.md (``zevar proof``). sigma_MC is the standard
deviation of a 200-sample Monte Carlo of the kit's mismatch, and the
interval is its 95 % interval.

.. table:: Table 5. Proof at point A

   ================  =========  =========  ===============  =======  ======
   Quantity          sigma_POV  sigma_MC   Interval         Error    Result
   ================  =========  =========  ===============  =======  ======
   cell_rise         8.554 ps   8.957 ps   8.157 to 9.932   -4.5 %   pass
   cell_fall         6.853 ps   7.027 ps   6.399 to 7.792   -2.5 %   pass
   rise_transition   0.687 ps   0.646 ps   0.588 to 0.716   +6.4 %   pass
   fall_transition   0.476 ps   0.494 ps   0.450 to 0.548   -3.7 %   pass
   ================  =========  =========  ===============  =======  ======

The transition sigma lies under the 1 ps floor of the criterion at point A,
so the transitions are proved only to 1 ps there. Point B, in the last
interval, comes in release 2.

5. Agreement with ngspice and the kit
=====================================

``signoff run signoff/zevar.toml`` at commit fc70c97 ended in SIGNOFF OPEN,
with every failing item on the pending list. Its ngspice runs agree with the
tables at every point it simulated, within 5 % or 2 ps. The median error of
the delay and transition tables against the kit's own tt_025C_1v80 tables is
5.17 %, against the 10 % allowed for an extracted netlist. The planted
sum-of-sigmas fault made the proof at point A miss, as it must.
