.. written by tools/compare.py from cells/vudra_drprop_1/vudra_drprop_1.cdl and build/extracted/sky130_fd_sc_hd__xor2_1.spice, corners tt_025C_1v80, ss_100C_1v60, do not edit

=============================================
vudra_drprop_1 beside sky130_fd_sc_hd__xor2_1
=============================================

1 Conditions
============

Both cells are simulated in one ngspice run per corner, each with its own VPWR and VPB
sources and with VGND and VNB at 0 V. Every input is an ideal source with a straight ramp
of 0.2 ns from rail to rail (0.12 ns from 20 to 80 %, the middle slew of the
characteriser), and every output carries 0.006 pF. The supply is 1.8 V at tt_025C_1v80 and
1.6 V at ss_100C_1v60. The maximum time step is 2 ps and gmin is 1e-15 S in every run.

2 Definitions
=============

The delay of vudra_drprop_1 is taken from the rail of the last input to become valid at
vdd/2 to the output rail becoming valid at vdd/2. The slowest of the four valid codes is
listed, each code arriving with A last and with B last. The delay of
sky130_fd_sc_hd__xor2_1 is the slowest from an input at vdd/2 to X at vdd/2 over the eight
input edges, every one of which toggles X.

The energy of vudra_drprop_1 is the charge drawn from VPWR and VPB times vdd over one
four-phase cycle (spacer, valid code, spacer) less the spacer leakage over the cycle. The
energy of sky130_fd_sc_hd__xor2_1 is the same over one input pulse that toggles X and
returns it, less the leakage of the starting state. That pulse is the kit cell's work for
one data change and its return, and it covers one rise and one fall of X as the dual-rail
cycle covers one rise and one fall of an output rail. The energy stored in the load is
included in both. The mean is taken over the eight cycles of vudra_drprop_1 (four codes,
two arrival orders) and over the four pulses of sky130_fd_sc_hd__xor2_1. The cycles run
one after another, codes 00, 01, 10 and 11, each with A last and then with B last, so
every cycle but the first starts with the charge that the one before left on the floating
internal nodes.

Leakage is vdd times the current drawn from VPWR and VPB at an operating point. A held
state of vudra_drprop_1 has one input valid and the other in spacer, with the output in
spacer or valid from the earlier code. In a valid state the rail that stays low is kept
there only by its keeper, so every output of vudra_drprop_1 is tied to its level through a
1 kohm hint in every state. A hint that carries more than 1e-09 A stops the run.

3 Results
=========

The figures of both cells are listed below, with the ratio vudra_drprop_1 to
sky130_fd_sc_hd__xor2_1.

=================  ====  ============  ==============  =======================  =====
Figure             Unit  Corner        vudra_drprop_1  sky130_fd_sc_hd__xor2_1  Ratio
=================  ====  ============  ==============  =======================  =====
Area               um2   all           no LEF          8.76
Delay, slowest     ns    tt_025C_1v80  0.310           0.228                    1.36
Energy, mean       fJ    tt_025C_1v80  64.6            41.0                     1.58
Energy, greatest   fJ    tt_025C_1v80  65.9            48.0                     1.37
Leakage, greatest  pW    tt_025C_1v80  6.98            3.13                     2.23
Delay, slowest     ns    ss_100C_1v60  0.470           0.318                    1.48
Energy, mean       fJ    ss_100C_1v60  50.6            33.2                     1.53
Energy, greatest   fJ    ss_100C_1v60  51.5            38.9                     1.33
Leakage, greatest  pW    ss_100C_1v60  12.03           17.32                    0.69
=================  ====  ============  ==============  =======================  =====

The cases that set the slowest and greatest figures are listed below.

=================  ============  ============================  =======================
Figure             Corner        vudra_drprop_1                sky130_fd_sc_hd__xor2_1
=================  ============  ============================  =======================
Delay, slowest     tt_025C_1v80  A 0, B 1, B last              A fall, B 1, X rise
Energy, greatest   tt_025C_1v80  A 1, B 0, A last              A pulse from A 0, B 0
Leakage, greatest  tt_025C_1v80  A 0, B 0, P 0                 A 0, B 0, X 0
Delay, slowest     ss_100C_1v60  A 0, B 1, B last              A fall, B 1, X rise
Energy, greatest   ss_100C_1v60  A 1, B 1, A last              A pulse from A 0, B 0
Leakage, greatest  ss_100C_1v60  A 0, B spacer, P spacer held  A 1, B 0, X 1
=================  ============  ============================  =======================

4 Leakage by state
==================

The leakage of vudra_drprop_1 in pW is listed below for every state.

============================  ============  ============
State                         tt_025C_1v80  ss_100C_1v60
============================  ============  ============
A spacer, B spacer, P spacer  5.64          1.61
A 0, B 0, P 0                 6.98          7.48
A 0, B 1, P 1                 4.59          6.96
A 1, B 0, P 1                 6.97          7.49
A 1, B 1, P 0                 4.59          6.97
A 0, B spacer, P spacer held  5.94          12.03
A 0, B spacer, P 0 held       4.49          7.05
A 0, B spacer, P 1 held       4.49          7.05
A 1, B spacer, P spacer held  5.94          12.03
A 1, B spacer, P 0 held       4.52          7.08
A 1, B spacer, P 1 held       4.52          7.08
A spacer, B 0, P spacer held  6.00          12.02
A spacer, B 0, P 0 held       6.97          7.87
A spacer, B 0, P 1 held       6.97          7.87
A spacer, B 1, P spacer held  6.00          12.02
A spacer, B 1, P 0 held       4.59          7.27
A spacer, B 1, P 1 held       4.59          7.27
============================  ============  ============

The leakage of sky130_fd_sc_hd__xor2_1 in pW is listed below for every state.

=============  ============  ============
State          tt_025C_1v80  ss_100C_1v60
=============  ============  ============
A 0, B 0, X 0  3.13          14.37
A 0, B 1, X 1  3.08          17.13
A 1, B 0, X 1  0.55          17.32
A 1, B 1, X 0  2.93          11.18
=============  ============  ============
