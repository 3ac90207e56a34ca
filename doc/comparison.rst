.. written by tools/compare.py from build/extracted/vudra_drprop_1.spice and build/extracted/sky130_fd_sc_hd__xor2_1.spice, corners tt_025C_1v80, ss_100C_1v60, do not edit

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
Area               um2   all           38.36           8.76                     4.38
Delay, slowest     ns    tt_025C_1v80  0.404           0.228                    1.78
Energy, mean       fJ    tt_025C_1v80  87.6            41.0                     2.14
Energy, greatest   fJ    tt_025C_1v80  91.8            48.0                     1.91
Leakage, greatest  pW    tt_025C_1v80  6.80            3.13                     2.17
Delay, slowest     ns    ss_100C_1v60  0.642           0.318                    2.02
Energy, mean       fJ    ss_100C_1v60  69.3            33.2                     2.09
Energy, greatest   fJ    ss_100C_1v60  71.9            38.9                     1.85
Leakage, greatest  pW    ss_100C_1v60  30.31           17.32                    1.75
=================  ====  ============  ==============  =======================  =====

The cases that set the slowest and greatest figures are listed below.

=================  ============  ============================  =======================
Figure             Corner        vudra_drprop_1                sky130_fd_sc_hd__xor2_1
=================  ============  ============================  =======================
Delay, slowest     tt_025C_1v80  A 1, B 0, A last              A fall, B 1, X rise
Energy, greatest   tt_025C_1v80  A 0, B 0, A last              A pulse from A 0, B 0
Leakage, greatest  tt_025C_1v80  A spacer, B 1, P 1 held       A 0, B 0, X 0
Delay, slowest     ss_100C_1v60  A 1, B 0, A last              A fall, B 1, X rise
Energy, greatest   ss_100C_1v60  A 1, B 0, A last              A pulse from A 0, B 0
Leakage, greatest  ss_100C_1v60  A spacer, B 0, P spacer held  A 1, B 0, X 1
=================  ============  ============================  =======================

4 Leakage by state
==================

The leakage of vudra_drprop_1 in pW is listed below for every state.

============================  ============  ============
State                         tt_025C_1v80  ss_100C_1v60
============================  ============  ============
A spacer, B spacer, P spacer  5.37          17.53
A 0, B 0, P 0                 4.38          20.63
A 0, B 1, P 1                 6.79          20.02
A 1, B 0, P 1                 4.36          21.75
A 1, B 1, P 0                 6.79          20.08
A 0, B spacer, P spacer held  5.76          24.86
A 0, B spacer, P 0 held       4.27          20.07
A 0, B spacer, P 1 held       4.30          17.74
A 1, B spacer, P spacer held  5.76          24.86
A 1, B spacer, P 0 held       6.72          17.23
A 1, B spacer, P 1 held       4.28          18.90
A spacer, B 0, P spacer held  5.75          30.31
A spacer, B 0, P 0 held       4.38          20.72
A spacer, B 0, P 1 held       4.36          23.05
A spacer, B 1, P spacer held  5.75          30.31
A spacer, B 1, P 0 held       4.36          21.88
A spacer, B 1, P 1 held       6.80          20.20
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
