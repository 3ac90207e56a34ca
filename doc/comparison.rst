.. written by tools/compare.py from build/extracted/vudra_drprop_1.spice, build/extracted/sky130_fd_sc_hd__xor2_1.spice, build/extracted/vudra_drcarry_1.spice and build/extracted/sky130_fd_sc_hd__maj3_1.spice, corners tt_025C_1v80, ss_100C_1v60, do not edit
.. inputs (sha256)
   tools/compare.py                                                   3c85199b275f670c081752c6c55afc67ab94b4228d5890a94a0c1baa930e52d0
   build/extracted/vudra_drprop_1.spice                               0f3858347c2d76d55666b25e989ef6684a5d4f32e24bf568744b1cf79fb865d4
   build/extracted/sky130_fd_sc_hd__xor2_1.spice                      c95077a8f3733414f5b71a8fa4659fe4349f56f36e35978aebd5c0cda7ca4e0d
   build/extracted/vudra_drcarry_1.spice                              34532bf4dd3f6193568065c7da10c81a6733fd381d845e86e1088e4373199554
   build/extracted/sky130_fd_sc_hd__maj3_1.spice                      6660da6740191ca75cde4d345220c12d1b01f8457804e9485feb8b44eb6a6751
   build/lef/vudra_drprop_1.lef                                       305b32284f39564caa20bf9a92ac2cf099b9e350222a2ffe8e28fe5e0456e07f
   build/lef/vudra_drcarry_1.lef                                      0f5ad093640df406bb39e3c4ab47b32817853bd37174074960cb95be0259d5a1
   /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef  3a3ea4e9d0973402702764d897659e52fe3d413eb48c306cd811de40a75264fa
   deck tt_025C_1v80.transient                                        b0e99d0f3d468d4af12cec548e0ddc9c9a95ede2948bdc0a26ae03282c7b6c6f
   deck tt_025C_1v80.leakage                                          366e9d1239cd06f0d295fd7b077a707b49fd72bedb2a7e4b5163531def2c3e34
   deck ss_100C_1v60.transient                                        20d00a4c6976ea494064534a303bc0da506cb5a3060947fc8f703cece162865e
   deck ss_100C_1v60.leakage                                          1d2bf93720450e35be9b0c1ec7c6adb80d9ce32a92e53df4b55698eba51c5496

====================================
Dual-rail cells beside the kit cells
====================================

1 Conditions
============

The cells vudra_drprop_1, sky130_fd_sc_hd__xor2_1, vudra_drcarry_1 and
sky130_fd_sc_hd__maj3_1 are simulated together in one transient run and one
operating-point run per corner, each cell with its own VPWR and VPB sources and with VGND
and VNB at 0 V. Every input is an ideal source with a straight ramp of 0.2 ns from rail to
rail (0.12 ns from 20 to 80 %, the middle slew of the characteriser), and every output
carries 0.006 pF. The supply is 1.8 V at tt_025C_1v80 and 1.6 V at ss_100C_1v60. The
maximum time step is 10 ps and gmin is 1e-15 S in every run.

2 Definitions
=============

2.1 Delay
---------

The delay of vudra_drprop_1 is taken from the rail of the last input to become valid at
vdd/2 to the output rail becoming valid at vdd/2. The slowest of the four valid codes is
listed, each code arriving with A last and with B last. The delay of
sky130_fd_sc_hd__xor2_1 is the slowest from an input at vdd/2 to X at vdd/2 over the eight
input edges, every one of which toggles X.

A cycle of vudra_drcarry_1 brings P, A and CI to a valid code in that order, 1.5 ns apart,
and returns them to spacer in the same order. The carry delay is taken from the CI rail at
vdd/2 to the CO rail becoming valid at vdd/2 in the cycles with P 1, and the slowest of
the four codes of A and CI is listed. The early delay is taken from the A rail at vdd/2 to
the CO rail becoming valid at vdd/2 in the cycles with P 0, while CI is still in spacer,
and the slowest of those four cycles is listed.

Input C of sky130_fd_sc_hd__maj3_1 plays carry-in. The carry delay of
sky130_fd_sc_hd__maj3_1 is the slowest from C at vdd/2 to X at vdd/2 over the four edges
of C that toggle X, which are those with A and B unequal. Its early delay is the slowest
from A to X over the two edges of A after which A equals B and X toggles (A rise with B 1
and C 0, A fall with B 0 and C 1), which is the case of P 0.

2.2 Energy
----------

The energy of a dual-rail cell is the charge drawn from VPWR and VPB times vdd over one
four-phase cycle (spacer, valid code, spacer) less the spacer leakage over the cycle. The
energy of a kit cell is the same over one input pulse that toggles X and returns it, less
the leakage of the starting state. That pulse is the kit cell's work for one data change
and its return, and it covers one rise and one fall of X as the dual-rail cycle covers one
rise and one fall of an output rail. The energy stored in the load is included in both.

The mean is taken over the eight cycles of vudra_drprop_1 (four codes, two arrival
orders), the four pulses of sky130_fd_sc_hd__xor2_1, the eight cycles of vudra_drcarry_1
(every code of P, A and CI) and the six pulses of sky130_fd_sc_hd__maj3_1. A pulse of
sky130_fd_sc_hd__maj3_1 starts with the pulsed input low and the other two unequal. The
vudra_drprop_1 codes run in the order 00, 01, 10 and 11, each with A last and then with B
last, and the vudra_drcarry_1 codes of A and CI run in the same order, each with P 1 and
then with P 0. Every cycle but the first starts with the charge that the one before left
on the floating internal nodes.

2.3 Leakage
-----------

Leakage is vdd times the current drawn from VPWR and VPB at an operating point. A held
state of vudra_drprop_1 has one input valid and the other in spacer, with the output in
spacer or valid from the earlier code. A valid state of vudra_drcarry_1 has P and A valid
with CI valid or in spacer. A held state has P and A in spacer with CI valid and CO in
spacer or valid from the earlier code, or P 1 and A valid with CI in spacer and CO valid
from the earlier code. P and A are valid together in use, so no state has only one of them
valid. In a valid state the rail that stays low is kept there only by its keeper, so every
output of a dual-rail cell is tied to its level through a 1 kohm hint in every state. A
hint that carries more than 1e-09 A stops the run. The kit cells are listed in every input
state.

3 Results
=========

3.1 vudra_drprop_1 beside sky130_fd_sc_hd__xor2_1
-------------------------------------------------

The figures of both cells are listed below, with the ratio vudra_drprop_1 to
sky130_fd_sc_hd__xor2_1.

=================  ====  ============  ==============  =======================  =====
Figure             Unit  Corner        vudra_drprop_1  sky130_fd_sc_hd__xor2_1  Ratio
=================  ====  ============  ==============  =======================  =====
Area               um2   all           38.36           8.76                     4.38
Delay, slowest     ns    tt_025C_1v80  0.404           0.228                    1.78
Energy, mean       fJ    tt_025C_1v80  87.6            41.0                     2.14
Energy, greatest   fJ    tt_025C_1v80  91.8            48.1                     1.91
Leakage, greatest  pW    tt_025C_1v80  6.80            3.13                     2.17
Delay, slowest     ns    ss_100C_1v60  0.642           0.318                    2.02
Energy, mean       fJ    ss_100C_1v60  69.3            33.2                     2.09
Energy, greatest   fJ    ss_100C_1v60  71.9            38.9                     1.85
Leakage, greatest  pW    ss_100C_1v60  30.32           17.32                    1.75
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

3.2 vudra_drcarry_1 beside sky130_fd_sc_hd__maj3_1
--------------------------------------------------

The figures of both cells are listed below, with the ratio vudra_drcarry_1 to
sky130_fd_sc_hd__maj3_1.

====================  ====  ============  ===============  =======================  =====
Figure                Unit  Corner        vudra_drcarry_1  sky130_fd_sc_hd__maj3_1  Ratio
====================  ====  ============  ===============  =======================  =====
Area                  um2   all           43.16            10.01                    4.31
Carry delay, slowest  ns    tt_025C_1v80  0.443            0.422                    1.05
Early delay, slowest  ns    tt_025C_1v80  0.398            0.385                    1.03
Energy, mean          fJ    tt_025C_1v80  96.6             46.4                     2.08
Energy, greatest      fJ    tt_025C_1v80  101.7            47.4                     2.14
Leakage, greatest     pW    tt_025C_1v80  6.95             12.37                    0.56
Carry delay, slowest  ns    ss_100C_1v60  0.706            0.706                    1.00
Early delay, slowest  ns    ss_100C_1v60  0.627            0.644                    0.97
Energy, mean          fJ    ss_100C_1v60  76.9             37.2                     2.07
Energy, greatest      fJ    ss_100C_1v60  81.0             37.9                     2.14
Leakage, greatest     pW    ss_100C_1v60  27.81            12.90                    2.16
====================  ====  ============  ===============  =======================  =====

The cases that set the slowest and greatest figures are listed below.

====================  ============  ==============================  ==========================
Figure                Corner        vudra_drcarry_1                 sky130_fd_sc_hd__maj3_1
====================  ============  ==============================  ==========================
Carry delay, slowest  tt_025C_1v80  P 1, A 0, CI 0                  C fall, A 0, B 1, X fall
Early delay, slowest  tt_025C_1v80  P 0, A 1, CI 0                  A fall, B 0, C 1, X fall
Energy, greatest      tt_025C_1v80  P 0, A 1, CI 0                  A pulse from A 0, B 1, C 0
Leakage, greatest     tt_025C_1v80  P 0, A 1, CI 0, CO 1            A 0, B 1, C 1, X 1
Carry delay, slowest  ss_100C_1v60  P 1, A 0, CI 0                  C fall, A 0, B 1, X fall
Early delay, slowest  ss_100C_1v60  P 0, A 1, CI 0                  A fall, B 0, C 1, X fall
Energy, greatest      ss_100C_1v60  P 0, A 1, CI 0                  A pulse from A 0, B 1, C 0
Leakage, greatest     ss_100C_1v60  P 1, A 1, CI spacer, CO spacer  A 0, B 1, C 1, X 1
====================  ============  ==============================  ==========================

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
A 0, B spacer, P 0 held       4.28          20.07
A 0, B spacer, P 1 held       4.30          17.74
A 1, B spacer, P spacer held  5.76          24.86
A 1, B spacer, P 0 held       6.72          17.23
A 1, B spacer, P 1 held       4.28          18.90
A spacer, B 0, P spacer held  5.75          30.32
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

The leakage of vudra_drcarry_1 in pW is listed below for every state.

========================================  ============  ============
State                                     tt_025C_1v80  ss_100C_1v60
========================================  ============  ============
P spacer, A spacer, CI spacer, CO spacer  5.37          17.63
P 0, A 0, CI 0, CO 0                      6.91          19.61
P 0, A 0, CI 1, CO 0                      6.94          22.41
P 0, A 0, CI spacer, CO 0                 6.87          19.69
P 0, A 1, CI 0, CO 1                      6.95          22.64
P 0, A 1, CI 1, CO 1                      6.91          19.63
P 0, A 1, CI spacer, CO 1                 6.87          19.79
P 1, A 0, CI 0, CO 0                      4.31          21.46
P 1, A 0, CI 1, CO 1                      4.37          23.37
P 1, A 0, CI spacer, CO spacer            5.81          27.81
P 1, A 1, CI 0, CO 0                      4.35          24.53
P 1, A 1, CI 1, CO 1                      4.34          20.31
P 1, A 1, CI spacer, CO spacer            5.81          27.81
P spacer, A spacer, CI 0, CO spacer held  5.70          27.67
P spacer, A spacer, CI 0, CO 0 held       4.26          24.44
P spacer, A spacer, CI 0, CO 1 held       4.30          25.80
P spacer, A spacer, CI 1, CO spacer held  5.70          27.68
P spacer, A spacer, CI 1, CO 0 held       4.33          23.35
P spacer, A spacer, CI 1, CO 1 held       4.27          21.65
P 1, A 0, CI spacer, CO 0 held            4.32          21.56
P 1, A 0, CI spacer, CO 1 held            4.37          23.56
P 1, A 1, CI spacer, CO 0 held            4.35          24.63
P 1, A 1, CI spacer, CO 1 held            4.34          20.49
========================================  ============  ============

The leakage of sky130_fd_sc_hd__maj3_1 in pW is listed below for every state.

==================  ============  ============
State               tt_025C_1v80  ss_100C_1v60
==================  ============  ============
A 0, B 0, C 0, X 0  2.74          7.18
A 0, B 0, C 1, X 0  2.83          8.06
A 0, B 1, C 0, X 0  2.82          8.89
A 0, B 1, C 1, X 1  12.37         12.90
A 1, B 0, C 0, X 0  2.84          7.23
A 1, B 0, C 1, X 1  4.57          12.51
A 1, B 1, C 0, X 1  8.47          12.71
A 1, B 1, C 1, X 1  12.37         12.87
==================  ============  ============
