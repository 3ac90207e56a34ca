==========================================
VUDRA Standard-Cell Library Specification
==========================================

1 Library
=========

VUDRA is a library of four-phase dual-rail (return-to-spacer) arithmetic cells
for SKY130 at 1.8 V. Each data bit travels on a pair of rails (X_T, X_F), and a
block returns each pair to the spacer between two data words. The cells are
drawn by the project's C++17 generators on the row of section 2, and they are
signed off by the ``signoff`` command.

Both rails low is the spacer, one rail high is a valid bit (X_T for true, X_F
for false), and both rails high never occurs. Dual-rail pins carry the suffixes
_T and _F (A_T, A_F). The supply pins are VPWR, VGND, VPB and VNB, as in the
kit.

2 Row template
==============

The values of this section hold for all cells. The kit's rule values are kept
in the rule table template/sky130.rules.

2.1 Site, rails and tracks
--------------------------

The site, the supply rails and the routing grid are listed below.

=================  ===========================================================
Item               Value
=================  ===========================================================
Site               vudra_unit, CLASS CORE, 0.48 x 3.33 um, SYMMETRY Y
Cell width         a whole number of sites
Origin             lower left corner, VGND rail centred on y = 0, VPWR rail
                   centred on y = 3.33 um
met1 rails         0.48 um wide, centred on the row edges, full cell width
li1 rails          0.17 um wide, centred on the row edges, full cell width
Rail straps        mcon at 0.48 um pitch, centred on x = 0.24 + 0.48 k um
Horizontal tracks  met1, y = 0.185 + 0.37 j um for j = 0 to 8 (tracks 0 and 8
                   lie under the rails)
Vertical tracks    li1 and met2, x = 0.24 + 0.48 k um
Signal pins        li1, centred on a vertical track, covering at least two of
                   the met1 tracks j = 1 to 7
=================  ===========================================================

li1 carries no routing. A pin is reached from met1 through an mcon.

2.2 Wells, implants and markers
-------------------------------

The layers that span a logic cell are listed below.

==================  ==========================================================
Layer               Extent
==================  ==========================================================
nwell               y = 1.53 to 3.52 um, and 0.19 um past each side of the
                    cell
nsdm                below y = 1.53 um, down to y = -0.19 um
psdm                above y = 1.53 um, up to y = 3.52 um
hvtp                full cell width, y = 1.53 to 3.52 um, in cells with pfets
npc                 full-width band, y = 1.26 to 1.63 um, in cells whose poly
                    contacts lie there (other npc shapes, section 2.3)
areaid.sc (81/4)    the whole cell
prBoundary (235/4)  the whole cell
==================  ==========================================================

The n-well overhang lets the wells of abutting cells and of a flipped row merge,
and it gives a lone one-site cell a well that meets nwell.1 (0.84 um). hvtp
runs past the top edge for the same reason, so that the hvtp of two cells that
meet corner to corner across a shared rail overlaps instead of touching at a
point (hvtp.1, hvtp.2).

The tap cell holds its taps in separate implant strips, which are listed below
from the bottom of the cell. Its n-well is that of a logic cell.

==========  =====================  ===========================================
Layer       Extent                 Purpose
==========  =====================  ===========================================
nsdm        y = -0.19 to 0.19 um   carries the row's implant at the lower edge
psdm        y = 0.19 to 1.15 um    ptap
nsdm        y = 1.91 to 3.14 um    ntap
psdm        y = 3.14 to 3.52 um    carries the row's implant at the upper edge
==========  =====================  ===========================================

With these strips, a tap implant that meets the same implant of a neighbouring
logic cell across a cell side either merges with it or has its corner 0.38 um
away, which meets nsd.2 and psd.2.

2.3 Cell sides
--------------

Any two cells must abut in either orientation. Apart from the rails and the
npc band, all shapes of the layers below keep half of the kit's spacing from
the cell sides. An npc shape off the band keeps the whole of npc.2, because the
band of a neighbour reaches the side.

================  =====================  =====================================
Layer             Kit spacing            Distance kept from a cell side
================  =====================  =====================================
diff and tap      difftap.3 (0.27 um)    0.135 um
poly              poly.2 (0.21 um)       0.105 um
li1               li.3 (0.17 um)         0.085 um
npc off the band  npc.2 (0.27 um)        0.27 um
================  =====================  =====================================

2.4 Taps
--------

Separate vudra_tapvpwrvgnd_1 cells are placed no more than 26.88 um (56 sites)
apart in a row. This keeps every diffusion within 13.5 um of a tap, inside the
15 um allowed by the kit's latch-up rules LU.2 and LU.3.

3 Devices
=========

3.1 Models and sizes
--------------------

Only the devices below are used. Each is drawn under areaid.sc, and the
schematic names the model that Magic extracts.

======================  ================================  ========  ========
Use                     Model                             W (um)    L (um)
======================  ================================  ========  ========
Pull-up                 sky130_fd_pr__pfet_01v8_hvt       >= 0.42   0.15
Pull-down               sky130_fd_pr__nfet_01v8           >= 0.42   0.15
Pull-down at minimum    sky130_fd_pr__special_nfet_01v8   0.36      0.15
Keeper                  pfet_01v8_hvt or nfet_01v8        >= 0.42   >= 1.0
======================  ================================  ========  ========

The kit allows this narrow nfet diffusion only under areaid.sc, and it
netlists such a device as sky130_fd_pr__special_nfet_01v8. The nfet_01v8 model
has no bin at that width (ngspice stops with "could not find a valid
modelname"), so the minimum pull-down carries the special_nfet_01v8 name in the
schematic, in the extracted netlist and in the benches.

Keepers are long because a pfet_01v8_hvt of W = 0.42 or 0.45 um with L from
0.45 to 0.6 um, inside the model bins, stops ngspice at ss with "Fatal: Dsub =
-0.139631 is negative" (phighvt_model.46), although it runs at tt.

The device table template/sky130.devices lists every (model, W, L) that the
generators may emit, and a generator emits no other size. tests/test_devices.py
runs an operating point of each entry at both corners of section 4, so that a
size that aborts ngspice is found before a cell uses it.

3.2 Leakage and simulation
--------------------------

A dual-rail block idles in the spacer. There all input rails are low, so the
pull-ups gated by inputs are on and the pull-downs gated by inputs are off.
Every path from a supply rail to a node that the spacer holds at the opposite
rail must pass through at least two off devices in series, or through one
keeper device of section 3.1. The output pull-up of each dual-rail gate is
therefore a stack of two pfet_01v8_hvt.

At tt the leakage of a cell is set mostly by gate-induced drain leakage of off
pfets whose gate is high while their drain is low. It flows from the drain to
the n-well, and stacking does not reduce it. No such pfet is drawn at
W = 0.42 um and L = 0.15 um, where it is largest, and keepers and the reset
pfet of vudra_c2r_1 are long. At ss_100C_1v60 the off nfets dominate, so
stacking still matters there.

Every simulation runs with gmin = 1e-15 S. The ngspice default of 1e-12 S adds
1.8 pA at 1.8 V to each reverse-biased junction node, which is more than the
cells leak.

4 Corners
=========

The library is characterised and signed off at the corners below, with the
device models of libs.tech/combined. They are fixed in
signoff/vudra_central.limits.toml.

==============  =======  ========  ==========
Corner          Process  vdd (V)   Temp (C)
==============  =======  ========  ==========
tt_025C_1v80    tt       1.80      25
ss_100C_1v60    ss       1.60      100
==============  =======  ========  ==========

5 Cells
=======

5.1 Built cells
---------------

The cells built so far are listed below. Device sizes are W / L in um.

===================  ===================  =====  ===========  ==================
Cell                 Function             Sites  Size (um)    Devices
===================  ===================  =====  ===========  ==================
vudra_inv_1          Y = !A               3      1.44 x 3.33  nfet_01v8
                                                              0.55 / 0.15,
                                                              pfet_01v8_hvt
                                                              1.10 / 0.15
vudra_c2r_1          Y = C(A, B), Y = 0   12     5.76 x 3.33  13, section 5.2
                     while RESET_B = 0
vudra_drprop_1       P = A xor B,         24     11.52 x      28, section 5.4
                     dual-rail                   3.33
vudra_drcarry_1      CO = P ? CI : A,     27     12.96 x      28, section 5.5
                     dual-rail                   3.33
vudra_tapvpwrvgnd_1  ntap in the n-well   1      0.48 x 3.33  none
                     to VPWR, ptap to
                     VGND
===================  ===================  =====  ===========  ==================

Their ports are given below. VPB is the n-well and VNB the p-substrate under
the cell, and both are tied to the rails by the tap cells.

===================  ==========================  ==============================
Cell                 Ports                       Signal pin tracks
===================  ==========================  ==============================
vudra_inv_1          A, Y, VPWR, VGND, VPB, VNB  A on k = 0, Y on k = 1
vudra_c2r_1          A, B, RESET_B, Y, VPWR,     Y on k = 0, RESET_B on k = 3,
                     VGND, VPB, VNB              B on k = 5, A on k = 6
vudra_drprop_1       A_T, A_F, B_T, B_F, P_T,    P_T on k = 0, B_F on k = 3,
                     P_F, VPWR, VGND, VPB, VNB   A_T on k = 18, B_T on k = 19,
                                                 A_F on k = 20, P_F on k = 23
vudra_drcarry_1      P_T, P_F, CI_T, CI_F, A_T,  CO_T on k = 0, CI_F on k = 3,
                     A_F, CO_T, CO_F, VPWR,      A_T on k = 7, A_F on k = 13,
                     VGND, VPB, VNB              P_T on k = 21, CI_T on k = 22,
                                                 P_F on k = 23, CO_F on k = 26
vudra_tapvpwrvgnd_1  VPWR, VGND                  none
===================  ==========================  ==============================

5.2 vudra_c2r_1
---------------

vudra_c2r_1 is a static C-element with an active-low reset. Its internal node
NY is Y inverted. NY is pulled up by pfets gated by A and B in series and by
the reset pfet, and pulled down by nfets gated by A and B in series above a
foot nfet gated by RESET_B. The output stage drives Y from NY with a stacked
pull-up, so that Y held low in the spacer state meets two off pfets.

The function is given below as the Liberty statetable writes it.

=======  =====  =====  ===========
RESET_B  A      B      Y
=======  =====  =====  ===========
0        any    any    0
1        1      1      1
1        0      0      0
1        1      0      held
1        0      1      held
=======  =====  =====  ===========

Its timing arcs are given below. With A and B high, Y follows RESET_B both
ways, so that arc holds both edges. With A and B apart, reset moves Y only
from a held high state, and its arc takes the slower of the two.

=======  ============  ==============
From     Edge of Y     When
=======  ============  ==============
A        rise          B & RESET_B
A        fall          !B & RESET_B
B        rise          A & RESET_B
B        fall          !A & RESET_B
RESET_B  rise, fall    A & B
RESET_B  fall          A ^ B
=======  ============  ==============

A keeper holds NY while A and B disagree. Its pfet branch is a long pfet gated
by Y. Its nfet branch is a long nfet gated by Y that reaches the foot through
two nfets in parallel, gated by A and B. That branch is therefore off whenever
both inputs are low or RESET_B is low, which are the two cases in which NY must
rise, so neither the pull-up stack nor the reset pfet fights it. The devices
are listed below (W / L in um).

======  ================  ===========  =========  ================
Device  Model             W / L        Gate       Between
======  ================  ===========  =========  ================
XMPA    pfet_01v8_hvt     0.55 / 0.15  A          VPWR, M1
XMPB    pfet_01v8_hvt     0.55 / 0.15  B          M1, NY
XMPR    pfet_01v8_hvt     0.55 / 1.00  RESET_B    VPWR, NY
XMNA    nfet_01v8         0.42 / 0.15  A          NY, N1
XMNB    nfet_01v8         0.42 / 0.15  B          N1, F
XMNR    nfet_01v8         0.42 / 0.15  RESET_B    F, VGND
XMPK    pfet_01v8_hvt     0.55 / 1.00  Y          VPWR, NY
XMNK    nfet_01v8         0.42 / 1.00  Y          NY, K
XMNKA   nfet_01v8         0.42 / 0.15  A          K, F
XMNKB   nfet_01v8         0.42 / 0.15  B          K, F
XMPO1   pfet_01v8_hvt     1.10 / 0.15  NY         VPWR, O1
XMPO2   pfet_01v8_hvt     1.10 / 0.15  NY         O1, Y
XMNO    nfet_01v8         0.42 / 0.15  NY         Y, VGND
======  ================  ===========  =========  ================

Every evaluating network must drive NY past the trip point of the output stage
with at least twice the current of the keeper branch that opposes it, at
ss_100C_1v60. The ratio is also reported at sf and fs at 100 C and 1.60 V. The
figures of tests/test_keeper.py on the schematic are given below. The pull-up
stack and the reset pfet meet only the leakage of the keeper's nfet branch.

=============  ===================  ===========  ===========  ===========
Network        Opposed by           ss           sf           fs
=============  ===================  ===========  ===========  ===========
Pull-down      XMPK                 5.04         8.14         4.03
Pull-up        XMNK branch          1.5e8        8.0e5        1.2e8
Reset pfet     XMNK branch          7.4e7        2.2e6        5.8e7
=============  ===================  ===========  ===========  ===========

In the layout the n row and the p row run the width of the cell, with every
diffusion contact of the n row low and every one of the p row high, which
leaves the band from y = 1.21 to 1.75 um to the gate contacts and the pins. The
pins A, B and RESET_B are li1 stubs in that band covering tracks j = 3 and 4,
and the A and B pins carry met1 on tracks 4 and 3 to the keeper's input
nfets. NY runs on met1 tracks 1 and 6, F on track 2 and the Y feedback on
track 7, and the li1 channel under the n row carries K.

The stable states of the cell and its leakage in each are given below in pW,
as the bench named leakage printed them in ``signoff run
signoff/vudra_central.toml`` on the drawn cell. Every state lies under the
ceilings of section 9.

=======  =====  =====  ========  ==============  ==============
RESET_B  A      B      Y         tt_025C_1v80    ss_100C_1v60
=======  =====  =====  ========  ==============  ==============
1        0      0      0         2.68            6.93
1        1      1      1         6.19            6.45
1        1      0      0 held    2.87            11.59
1        1      0      1 held    3.78            7.05
1        0      1      0 held    2.87            10.38
1        0      1      1 held    6.20            6.64
0        0      0      0         2.67            6.93
0        1      0      0         2.68            8.78
0        0      1      0         2.67            7.83
0        1      1      0         2.73            11.49
=======  =====  =====  ========  ==============  ==============

5.3 Hysteretic dual-rail gate
-----------------------------

Every dual-rail cell is built by one gate builder, template/src/gate.cpp, from
the networks that its generator names. Each output rail Z has an inverting
node NZ and the parts below. Sizes are W / L in um.

==================  ==========================================  ===================
Part                Devices                                     Conducts when
==================  ==========================================  ===================
Spacer-sensing      pfet_01v8_hvt 0.55 / 0.15 (1.00 / 0.15 in   every input rail
pull-up             vudra_drcarry_1), one for each input rail,  is low
                    in series from VPWR to NZ
Pull-down           the cell's own nfet_01v8 0.42 / 0.15        the inputs are
                    network                                     valid and Z is true
Hold-valid keeper   nfet_01v8 0.42 / 1.00 gated by Z from NZ    Z is high and an
                    to the foot KS, and one nfet_01v8           input rail is high
                    0.42 / 0.15 for each input rail from KS to
                    VGND, the foot shared by both rails
Hold-spacer keeper  pfet_01v8_hvt 0.42 / 1.00 gated by Z from   Z is low
                    VPWR to NZ
Output              two pfet_01v8_hvt 1.10 / 0.15 in series     always
                    and one nfet_01v8 0.42 / 0.15, gated by NZ
==================  ==========================================  ===================

The sizes follow the off-state currents of doc/device_leakage.rst, written by
``make device-leakage`` for every entry of the device table at both corners. At
tt_025C_1v80 an off pfet_01v8_hvt with its gate high and its drain low draws
2.26 pA from drain to body at 0.42 / 0.15, 1.43 pA at 0.55 / 0.15, 1.51 pA at
1.00 / 0.15, 1.48 pA at 1.10 / 0.15 and 0.68 pA at 0.42 / 1.00, against a few
fA of channel current. No pfet of the gate is therefore drawn at 0.42 / 0.15,
and the hold-spacer keeper takes the smallest entry. At ss_100C_1v60 the
channel current of an off nfet dominates, and the 0.42 / 0.15 nfet draws
0.095 pA against 2.86 pA at 0.55 / 0.15, so every short nfet is 0.42 um wide.

The devices that sit with their gate high and their drain low follow from the
structure. In spacer both output rails are low, so the lower pfet of each
output pull-up has its gate (NZ) high and its drain (Z) low. Where one rail Z
is high, the hold-spacer keeper of Z, the lower output pfet of the other rail,
and every pull-up pfet of Z whose input rail is high are in that state. A
pull-up pfet next to NZ sees the full swing, while one higher in the stack sees
its drain float up to the node between the devices above it.

The builder writes the netlist of its networks to build/netlist/CELL.spice and
refuses a size that the device table does not hold. The pull-up width is
0.55 um unless the generator names another. The generator gives a
floorplan of n and p strips in which gates sit on the routing tracks
(x = 0.24 + 0.48 k) and diffusion contacts on the site edges, and the builder
refuses a floorplan whose gates are not exactly the devices of that netlist. A
gate contact sits in the band from y = 1.21 to 1.75 um, or, where both p
neighbours of the gate are uncontacted stack nodes and the p diffusion is no
wider than 0.55 um, above the p diffusion, which leaves the band free for an n
contact to rise to the tracks above.
Where two strips end one track apart, the floorplan moves each end contact
0.025 um towards its gate so that the strips keep difftap.3, and the licon of
an n contact at a strip end sits 0.06 um above the diffusion edge (licon.5c). The builder routes every
net on li1 running up and down and on met1 along tracks j = 1 to 7, with one
li1 channel under the n row, by a cheapest-path search repeated with the cost
of contested places raised until no two nets meet (negotiated congestion). A
floorplan may name the tracks that a net can use. tests/test_gate.py holds the
generated netlist to the structure of the table above and checks the refusals.

The foot of the hold-valid keeper has one nfet for each input rail, or for the
rails that the cell names when an input is valid only together with another.
An input pin with a single pad and no wire of its own gets a met1 landing on
its first routing track, which the other nets keep clear of. The block router
puts a via1 on it only where the tracks on both sides are free, so the
floorplan can stretch the landing along its track to such a place.

5.4 vudra_drprop_1
------------------

vudra_drprop_1 is the dual-rail propagate gate, P = A xor B. Its rails are
given below for each valid input code.

=====  =====  =====  =====  =====  =====
A_T    A_F    B_T    B_F    P_T    P_F
=====  =====  =====  =====  =====  =====
1      0      0      1      1      0
0      1      1      0      1      0
1      0      1      0      0      1
0      1      0      1      0      1
=====  =====  =====  =====  =====  =====

A rail rises only when both inputs are valid and its code is present, and
falls only when every input rail is low. In every other state both rails hold,
and no input pair ever has both rails high. The pull-down is shared by the two
rails: nfets gated by A_T and A_F pull the nodes XT and XF to VGND, and pass
nfets gated by B_T and B_F steer them to NP_T or NP_F, as listed below.

======  =====  ===========  ===============
Device  Gate   Between      Term
======  =====  ===========  ===============
XMNAT   A_T    XT, VGND     A_T
XMNAF   A_F    XF, VGND     A_F
XMNTF   B_F    NP_T, XT     P_T = A_T.B_F
XMNFT   B_T    NP_T, XF     P_T = A_F.B_T
XMNTT   B_T    NP_F, XT     P_F = A_T.B_T
XMNFF   B_F    NP_F, XF     P_F = A_F.B_F
======  =====  ===========  ===============

From VPWR the pull-up of NP_T is gated by B_F, A_T, A_F and B_T, and that of
NP_F by A_F, B_T, B_F and A_T, which is the order in which the pass nfets sit
under them. The cell is 24 sites wide (38.36 um2) and holds the 28 devices of
cells/vudra_drprop_1/vudra_drprop_1.cdl. From left to right the p row holds
the P_T output stage, the hold-spacer keeper of NP_T, both pull-up stacks
around one VPWR contact, the keeper of NP_F and the P_F output stage. The n row
holds the output nfets at the ends, the two long hold-valid keepers under the
long pfets, the six pull-down nfets under the stacks and the four foot nfets,
one beside the P_T keeper and three beside the P_F keeper. XT runs in the li1
channel under the n row, XF on track 1, NP_T and NP_F on track 2, the foot KS
on track 5 over the long keepers, A_F on track 3, B_F on track 4, and A_T and
B_T on tracks 6 and 7.

The ratios of the keeper rule at the trip point of the output stage (0.738 V at
ss_100C_1v60) are given below from tests/test_keeper.py on the schematic. The
four pull-down paths and the two rails give the same figures. A pull-up meets
only the leakage of the hold-valid keeper, whose foot is off in spacer.

==================  =================  ===========  ===========  ===========
Network             Opposed by         ss           sf           fs
==================  =================  ===========  ===========  ===========
Pull-down path      hold-spacer        9.47         14.66        7.15
                    keeper
Pull-up             hold-valid keeper  3.7e7        1.9e5        3.0e7
==================  =================  ===========  ===========  ===========

The leakage of the drawn cell in each stable state is given below in pW, as
the bench named leakage printed it in ``signoff run signoff/vudra_central.toml``.
Each state but spacer is simulated with both outputs hinted to their levels
(section 9), because in a valid state the rail that stays low is held by its
own keeper.

======================  =====  =====  ==============  ==============
Inputs high             P_T    P_F    tt_025C_1v80    ss_100C_1v60
======================  =====  =====  ==============  ==============
none (spacer)           0      0      5.36            17.53
A_T, B_F                1      0      4.36            21.75
A_F, B_T                1      0      6.79            20.02
A_T, B_T                0      1      6.79            20.09
A_F, B_F                0      1      4.38            20.64
A_T                     0      0      5.76            24.86
A_T                     1      0      4.28            18.90
A_T                     0      1      6.72            17.23
A_F                     0      0      5.76            24.86
A_F                     1      0      4.30            17.74
A_F                     0      1      4.27            20.07
B_T                     0      0      5.75            30.32
B_T                     1      0      6.80            20.20
B_T                     0      1      4.36            21.88
B_F                     0      0      5.75            30.31
B_F                     1      0      4.36            23.05
B_F                     0      1      4.38            20.72
======================  =====  =====  ==============  ==============

The pfets that sit with their gate high and their drain low are listed below
for each kind of state, by their names in the CDL. The states at 6.7 to 6.8 pW
at tt are those in which the pull-up pfet next to the high rail's node has its
gate high. A pull-up pfet higher in the stack with its gate high has its drain
on an inner node, which floats up to about 0.4 V at tt, and is not listed.

=================================  ===================================
State                              Gate high, drain low
=================================  ===================================
P_T and P_F low                    XMPOT2, XMPOF2
P_T high, B_T high                 XMPT4, XMPKT, XMPOF2
P_T high, B_T low                  XMPKT, XMPOF2
P_F high, A_T high                 XMPF4, XMPKF, XMPOT2
P_F high, A_T low                  XMPKF, XMPOT2
=================================  ===================================

At input slew 0.12 ns and load 0.006 pF the Liberty files give a rail 0.38 to
0.41 ns from its last input edge to valid at tt_025C_1v80 (0.58 to 0.64 ns at
ss_100C_1v60), and 1.05 to 1.24 ns from the last input edge back to spacer
(1.71 to 2.01 ns). The return is the slow half of the cycle, because NZ is
raised through four pfet_01v8_hvt of 0.55 um in series. The input pins present
4.4 to 5.2 fF.

doc/comparison.rst, written by ``make compare``, sets the extracted cell beside
the extracted sky130_fd_sc_hd__xor2_1 in the same ngspice runs. The cell takes
4.38 times the area of xor2_1, its slowest delay is 0.404 ns at tt_025C_1v80
against 0.228 ns, its four-phase cycle draws 87.6 fJ against 41.0 fJ for a
pulse of the kit cell, and its greatest leakage is 6.80 pW at tt against
3.13 pW.

5.5 vudra_drcarry_1
-------------------

vudra_drcarry_1 is the dual-rail carry gate with early evaluation,
CO_T = P_T.CI_T + P_F.A_T and CO_F = P_T.CI_F + P_F.A_F. P is the propagate
of the same bit and A one of its operands, so P is valid exactly when A is.
The pull-up of each node senses the spacer of P and CI only, and the keeper's
foot opens on the rails of P and CI. With P valid false, CO follows A at once
and does not wait for CI. CO returns to spacer only when P and CI are both
spacer. The pull-down is listed below.

======  =====  ============  =================
Device  Gate   Between       Term
======  =====  ============  =================
XMNPT   P_T    XT, VGND      P true
XMNPF   P_F    XF, VGND      P false
XMNCT   CI_T   NCO_T, XT     CO_T = P_T.CI_T
XMNCF   CI_F   NCO_F, XT     CO_F = P_T.CI_F
XMNAT   A_T    NCO_T, XF     CO_T = P_F.A_T
XMNAF   A_F    NCO_F, XF     CO_F = P_F.A_F
======  =====  ============  =================

The spacer-sensing pull-up is a stack of four pfet_01v8_hvt 1.00 / 0.15 for
each node, which shortens the return to spacer along a carry chain. The stack
of NCO_T is gated by CI_F, CI_T, P_T and P_F from VPWR to the node, and that of
NCO_F by CI_F, P_T, CI_T and P_F. The floorplan is that of vudra_drprop_1, with
the two A nfets on tracks of their own (7 and 13) that the p stacks pass
without a gate, and three more stack tracks over an empty stretch of the n row.
The p diffusion of the stacks is too wide for a gate contact above it, so every
stack gate has its contact in the band of section 5.3. The stack of NCO_F
therefore ends on P_F, which is routed in that band, and its NCO_F contact sits
at x = 8.64 um, past an empty track after the last stack gate, so that the node
can drop to the n row between gate contacts. The gate contact of the CO_F
keeper sits right of its gate, which leaves x = 9.12 um for KS to come down
from track 5. The cell is 27 sites wide (43.16 um2, the area figure of
signoff's lvs check). The A pins have one pad each inside the stack, where met1
runs on both neighbouring tracks, so their landings are stretched: A_T along
track 4 to x = 0.96 um and A_F along track 3 to x = 12.72 um. The long landing
of A_F adds about 1.3 fF to its pin (3.0 fF against 1.7 fF for A_T at tt), and
the P and CI pins, each on two stack gates, take 5.1 to 5.9 fF at tt.

The early evaluation is shown by tests/test_drcarry_early.py on the extracted
cell, with 6 fF on each output. With P valid false, CO becomes valid 0.40 ns at
tt_025C_1v80 (0.63 to 0.64 ns at ss_100C_1v60) after the later of P and A while
CI is still spacer, holds while either P or CI is valid, and returns to spacer
0.70 to 0.81 ns at tt (1.11 to 1.25 ns at ss) after the later of the two
leaves. A second deck written apart gives the same times within 0.3 %. The
keeper ratios of tests/test_keeper.py equal those of vudra_drprop_1, 9.47 at
ss, 14.66 at sf and 7.15 at fs for every pull-down path, because the pull-down
and keeper devices are the same.

At input slew 0.12 ns and load 0.006 pF the Liberty files of ``make lib`` give
CI to CO 0.44 ns at tt and 0.70 to 0.71 ns at ss, the early arc from A 0.41 to
0.42 ns at tt and 0.65 to 0.66 ns at ss, and the return to spacer 0.72 to
0.83 ns at tt and 1.13 to 1.29 ns at ss. Because A and P move together, the
early arc is written as A rising with P_F and CI in spacer (section 6).

The leakage of the drawn cell is given below in pW for each kind of stable
state, as the bench named leakage printed it in ``signoff run
signoff/vudra_central.toml``.

==========================================  ==============  ==============
States                                      tt_025C_1v80    ss_100C_1v60
==========================================  ==============  ==============
spacer                                      5.37            17.63
P, A and CI valid (8)                       4.31 to 6.95    19.61 to 24.53
P and A valid, CI spacer, CO valid (6)      4.32 to 6.87    19.69 to 24.63
P and A spacer, CI valid, CO valid (4)      4.26 to 4.33    21.65 to 25.80
P and A valid, CI spacer, CO spacer (2)     5.81            27.81
P and A spacer, CI valid, CO spacer (2)     5.70            27.67
==========================================  ==============  ==============

doc/comparison.rst sets the extracted cell beside the extracted
sky130_fd_sc_hd__maj3_1, with C as its carry input, in the same runs as
vudra_drprop_1 (``make compare``). The cell takes 4.31 times the area of
maj3_1. Its slowest carry delay is 0.443 ns at tt_025C_1v80 against 0.422 ns
(0.706 against 0.706 ns at ss_100C_1v60), its four-phase cycle draws 96.6 fJ
against 46.4 fJ at tt, and its greatest leakage is 6.95 pW at tt against
12.37 pW, and 27.81 pW at ss against 12.90 pW.

5.6 Planned cells
-----------------

The cells below are planned and not yet built.

===================  ========================================================
Cell                 Function
===================  ========================================================
vudra_drsum_1        S = P xor CI, dual-rail
vudra_cd2_1          D = C(valid(A), valid(B)) for two dual-rail bits
vudra_drha_1         S = A xor CI, CO = A and CI, dual-rail
vudra_buf_4          X = A, drive 4
vudra_conb_1         HI = 1, LO = 0
vudra_fill_1         rails, wells and implants only
===================  ========================================================

5.7 Planned blocks
------------------

The proof block vudra_chain8 is built (section 7). The block below is planned
and not yet built.

=============  ===============================================================
Block          Contents
=============  ===============================================================
vudra_rca8     8-bit dual-rail ripple-carry adder with completion detection
               and an acknowledge loop
=============  ===============================================================

Besides the dual-rail discipline rows of the locked limits, vudra_rca8 must
hold a row with a maximum of 0 that counts, at each rise of DONE over the
operand set and the input skews, every result whose S and CO are not valid or
not equal to A + B. A rail pair exchanged inside the datapath keeps both rails
exclusive and the handshake in order, so only such a row shows a wrong sum.

6 Characterisation
==================

Each cell is characterised by char/ on the netlist that ``signoff extract``
writes (build/extracted/CELL.spice), with the device models of
libs.tech/combined at both corners of section 4 and gmin = 1e-15 S. One ngspice
process runs every point of one cell at one corner, and the input edges and
loads are changed with alter between the transients. Each process reads only
the includes of its corner's section of the combined library, which takes
0.3 s against 6 s for a .lib line. As many processes run at once as there are
CPUs that the characteriser may run on, so ``taskset -c 0,1`` gives two, and
the cells with the longest transients start first.

Delays are measured at 50 % of vdd and slews from 20 % to 80 %, with a
straight input ramp whose full swing takes the slew divided by 0.6. A delay of
an arc with side inputs is that of the slowest side state that its when
condition allows. The timing of one transient is given below. The settling
time covers the slowest edge of a built cell, the reset of vudra_c2r_1 at the
largest load, which takes 3.0 ns at ss_100C_1v60 and 1.9 ns at tt_025C_1v80.

=========================  ==================================================
Item                       Value
=========================  ==================================================
Settling time              4 ns at ss_100C_1v60, 3 ns at tt_025C_1v80
Set-up edges               0.1 ns ramps, one settling time apart, from 0.1 ns
Measured window            the input ramp, a second ramp and the settling time
Largest solver step        25 ps
Finer run                  10 steps across the fastest output edge of the
                           transient, at least 1 ps, where that edge spans
                           fewer than 5 steps of 25 ps
Written points             the ramp time divided by 25, at most 2 ps
=========================  ==================================================

Every measured edge has a transient of its own, which starts from the operating
point of a vector that forces every node and reaches the state before the edge
one input (or one tied pair) at a time by the shortest way. A walk from one
measured edge straight on to the next saved about a third of the simulated
time in a trial characterisation, but the charge that earlier edges left on
the inner nodes moved delays of vudra_drcarry_1 by up to 5 % (P_T to CO_T
rising at tt, 0.329 ns against 0.317 ns), so no edge inherits another's
history. Nearly every time point is set by the largest step, so the cost of a
cell is its simulated time over 25 ps. In trial characterisations of every cell
at both corners, compared table by table, the 25 ps step and the shorter
settling time at tt kept delays and slews within 0.6 %, pin capacitances
within 1.3 % and energies within 3.2 % of a run at 20 ps with 4 ns at both
corners, whose delays and slews were in turn within 1 % of a run at 10 ps. The
finer run is for vudra_inv_1, whose fastest edges last 10 to 50 ps. It brought
that cell within 1.6 % of a run at about 1 ps, where the 10 ps step had read
its slews up to 13 % off.

Every delay, slew and energy table is indexed by the five input slews below and
by the five output loads that the cell's description gives (loads in
cells/CELL/CELL.char.toml), because a driver must be tabled to far larger loads
than a gate that drives its neighbour. A point outside the index is refused.
The library's table template holds the loads below, which every built cell
uses. A cell with another load index writes it into each of its tables, and
its max_capacitance is its largest load.

=========================  ============================================
Index                      Values
=========================  ============================================
Input slew, 20-80 % (ns)   0.01, 0.04, 0.12, 0.35, 1.0
Output load (pF)           0.0005, 0.002, 0.006, 0.016, 0.04
=========================  ============================================

The other figures are defined as follows.

==================  ==========================================================
Figure              Definition
==================  ==========================================================
Pin capacitance     charge drawn from the input source over one edge, divided
                    by vdd, at slew 0.12 ns and load 0.006 pF
Internal energy     energy from the supplies at vdd over one edge, less the
                    leakage over the same window and, where the output rises,
                    less the load's C vdd^2
Leakage power       vdd times the current drawn from VPWR and VPB in each input
                    state, written with its when condition
==================  ==========================================================

A state-holding cell is described by its statetable, its stable states and its
arcs in cells/CELL/CELL.char.toml. The Liberty file gives the statetable with an
internal node, and each arc is a timing group of its own, with a when condition
and a matching sdf_cond. An arc names one output edge, or none where its side
states move the output both ways, and then holds tables for both. Every delay
and slew entry is the largest over the side states that the when condition
allows. The outputs are checked at their rails before and after each edge.
Leakage is written for every stable state. A held state is bistable, so it is
simulated in a deck of its own, with a 1 kohm hint from each output to the rail
it is held at (section 9).

A dual-rail cell also gives a legal condition on its inputs and nodes. Its
statetable holds in a state that lasts only an instant while paired rails move
one at a time (A valid with P spacer in vudra_drcarry_1), because a Verilog
simulator takes such moves one by one. An illegal state is never simulated,
used as a side state or given a leakage figure, and a move into an illegal
state is not an arc. Where the condition ties two inputs, as it ties A to P in
vudra_drcarry_1, a lone move of one is illegal, and the partner rail moves with
it at the same instant. The statetable gives an unknown next state (X) for an
illegal input pair, and the Verilog model gives x.

The specify delays of the Verilog models are taken by char/verilog.py from the
tt_025C_1v80 Liberty file at input slew 0.04 ns and load 0.002 pF. A
state-holding cell is modelled with one user-defined primitive for each node
of its statetable, and each timing group of the Liberty file gives one
conditional specify path, with a rise and a fall delay where the group has
both. The when conditions of the arcs from one input to one output must never
hold together in a legal state for the same input edge, because a simulator
that finds two paths enabled takes the smaller delay. The committed models are
compared with freshly written ones, and tests/test_verilog.py holds every
specify condition and delay of every committed model to the when condition and
the table entry of its own timing group.

vudra_tapvpwrvgnd_1 has no logic, so the bench tap_rails stands in for the
logic and arcs checks. It holds the row below at both corners. The extracted
tap holds no device and no resistor, so the row shows only that the tap adds
no DC path between the rails. Its ties to the wells are judged in a routed
block, where each transistor's body is compared.

=================  =========================================  =======
Row                Figure                                     Limit
=================  =========================================  =======
tap_rail_current   DC current from VPWR to VGND at vdd        <= 1 pA
=================  =========================================  =======

7 Routing
=========

Blocks are placed and routed by the OpenROAD scripts in flow/. They read the
layer, via and pitch definitions of the technology LEF of the flow's sky130hs
platform at run time, with the nwell and pwell layers added in a copy written
into build/, because the cell LEF places VPB and VNB on those layers. The
tracks are those of section 2.1, and signals are routed on met1 to met4 only,
reaching the li1 pins through mcon.

Taps are placed by tapcell 26.88 um apart in each row, with alternate rows
staggered by half that distance, and every empty site is then filled with
vudra_tapvpwrvgnd_1 until vudra_fill_1 exists. The supply grid is the met1
rails with met4 straps, and VPB and VNB are joined to VPWR and VGND. The
detailed router runs with a fixed seed, and placement has no seed of its own.

The routed block vudra_chain8 is the eight-bit carry chain of the central
cells. Each rail of each operand bit, and each rail of the carry-in, enters
through a vudra_c2r_1 whose second input is the enable EN, so the 34
C-elements form the input latch. EN is the acknowledge ACK inverted by one
vudra_inv_1, so the latch passes data while ACK is low and holds it while ACK
is high until the inputs have returned to spacer. Each bit then has one
vudra_drprop_1 on the latched operand rails and one vudra_drcarry_1 whose
carry-in is the carry-out of the bit below, or the latched carry-in at bit 0.
Every carry pair is a port. RESET_B sets every latch to spacer. The block
holds 51 cells and uses every row cell of the library.

The ports are listed below.

================  =========  ======  ========================================
Port              Direction  Side    Function
================  =========  ======  ========================================
A_T, A_F [7:0]    input      bottom  operand A, one rail pair per bit
B_T, B_F [7:0]    input      bottom  operand B
CI_T, CI_F        input      left    carry-in
ACK               input      left    acknowledge, high closes the input latch
RESET_B           input      left    sets the latches to spacer when low
CO_T, CO_F [7:0]  output     top     carry-out of each bit
================  =========  ======  ========================================

The netlist and floorplan settings are in blocks/vudra_chain8/. The die is
69.12 x 59.94 um with a core of 57.60 x 46.62 um in 14 rows, and placement
reaches 50.4 % utilisation in ``make block``. ``make block`` writes the routed GDS, an
abstract LEF of the block and a schematic in build/vudra_chain8/. The
schematic is written from the Verilog netlist by tools/block_cdl.py, never
from the layout, and ``signoff extract`` then writes the extracted netlist
with wiring that the chain8 benches simulate.

The cell LEF lists every mcon of a cell as an obstruction. The pins show li1
and met1 only, and without the cut obstructions the router placed its own mcon
on the P_T pin of vudra_drprop_1 0.12 um from the cell's mcon, against ct.2.

8 Views
=======

Each cell has the views below. A committed view that is generated says so in
its first line.

=================  ==================================================  =========
View               Source                                              Committed
=================  ==================================================  =========
GDS and .mag       the cell's C++ generator, written into build/       no
CDL schematic      written apart from the layout                       yes
Liberty            char/characterise.py, both corners                  yes
Verilog            char/verilog.py, from the cell description and the  yes
                   tt Liberty file
LEF                the geometry core, from the same shapes as the GDS  yes
=================  ==================================================  =========

On each run the committed LEF, Liberty and Verilog are compared with the ones
just rebuilt.

9 Sign-off
==========

The ``signoff`` command is the sign-off. ``signoff run`` holds each cell to the
kit's DRC, abutment in all pairs and flips, LVS against the CDL, the LEF,
originality, and function in ngspice at both corners, and it holds the routed
blocks to DRC and LVS. A design is signed off only when the last line of a run
is SIGNOFF PASS.

The limits of signoff/vudra_central.limits.toml that concern built parts are
given below. The hold rows concern Y of vudra_c2r_1 over 10 ms with A and B
disagreeing. The bench benches/c2r_hold.sp runs four windows, each opened by
the input edge that leaves A and B apart: B falling and A falling with Y high,
A rising and B rising with Y low. The edges take 10 ps from 20 % to 80 % and Y
carries 0.5 fF, where the input edge couples most into Y, and the time step
grows to 1 us while the inputs are static. Each window runs from the last
simulated time point before its opening edge leaves the rail to the last one
before the next edge does (A rising closes the fourth), each level is read over
exactly those points, and the bench prints the shortest window as window_ms.

======================  ==============  ===========  ============  =========
Row                     Y held          Limit        Corners       Samples
======================  ==============  ===========  ============  =========
c2r_hold_high           high            >= 0.9 vdd   both          nominal
c2r_hold_low            low             <= 0.1 vdd   both          nominal
c2r_hold_window         high and low    >= 10 ms     both          nominal
c2r_hold_high_weakest   high            >= 0.9 vdd   ss_100C_1v60  30
c2r_hold_low_weakest    low             <= 0.1 vdd   ss_100C_1v60  30
======================  ==============  ===========  ============  =========

Each cell must stay under a fixed leakage ceiling in every spacer, valid and
held state, at each corner. The ceilings are set from schematic estimates and
from the kit's full adder, never from the cell's own Liberty file. They are
quoted below from the locked limits, in pW.

==============================================  ============  ============
Cell                                            tt_025C_1v80  ss_100C_1v60
==============================================  ============  ============
vudra_inv_1, vudra_conb_1                       5             15
vudra_c2r_1                                     15            40
vudra_drprop_1, vudra_drcarry_1, vudra_drsum_1  20            80
vudra_cd2_1                                     15            60
vudra_drha_1                                    25            100
vudra_buf_4                                     25            60
==============================================  ============  ============

The bench named leakage holds exactly the cells of its configuration. Its deck
benches/leakage_vudra_central.sp is written by benches/write_leakage.py from
the stable states of the cell descriptions (cells/CELL/CELL.char.toml), which
are also the characteriser's leakage states, and the deck of the full
configuration will be written from the same descriptions. A state is held
where its inputs do not force every node, which is also the rule by which the
characteriser simulates it in a deck of its own. A physical
cell has no stable states and no place in the deck. Leakage is vdd times the
current drawn from VPWR and VPB. A plain operating point of a deck with
several bistable states was seen to settle a held-high vudra_c2r_1 low at
ss_100C_1v60, so each held output gets a 1 kohm resistor to the rail it is
held at, from the instance's own supply or from ground. In the held state the
output already sits on that rail, so the supply current is unchanged, and a
run stops when the resistor carries more than 1 nA, which means that the cell
cannot hold the state.

Every leakage_power value of the committed Liberty files must lie within 2% of
the leakage bench's figure for the same cell, state and corner, with the bench
run on the extracted cells. The bench is matched to the Liberty when condition
through its inputs, and through its outputs where the cell holds state.

The project adds the rows below to signoff/vudra_central.toml. The reset row
covers design review finding 1. Its limit is 1.7 times the slowest figure of
the drawn cell in ``signoff run signoff/vudra_central.toml`` (2.93 ns at
ss_100C_1v60, 1.86 ns at tt_025C_1v80).

=================  ========================================================  ========
Row                Figure                                                    Limit
=================  ========================================================  ========
tap_rail_current   DC current from VPWR to VGND through the tap, section 6   <= 1 pA
c2r_reset          RESET_B at vdd/2 to Y at 0.1 vdd, from Y high with A and  <= 5 ns
                   B high or held, 0.006 pF on Y, both corners
=================  ========================================================  ========

The locked hold rows run at tt and ss only. tests/test_c2r_skewed.py runs the
same bench on the extracted vudra_c2r_1 at sf and fs at 100 C and 1.60 V and
holds it to the same limits, because without its keeper the drawn cell holds at
tt and ss by the leakage of its own junctions but not at the skewed corners.

9.1 Carry chain
---------------

The locked rows below hold the extracted vudra_chain8, with the wiring of the
routed block, at both corners.

================  =============================================================  =====
Row               Figure                                                         Limit
================  =============================================================  =====
chain8_exclusive  times that any dual-rail pair of the block, at its ports or    0
                  inside, has both rails above vdd/2
chain8_carry      carry pairs not valid and equal to the carries of A + B + CI   0
                  20 ns after the last input becomes valid, or not in spacer
                  20 ns after the last input returns to spacer
================  =============================================================  =====

The deck benches/chain8.sp is written by benches/write_chain8.py and runs the
16 operands below, each in a 50 ns window. The input rails rise with delays
drawn from a fixed seed (8) between 0 and 2 ns, ACK rises 23 ns into the
window and closes the latch, the rails fall 25 ns in with new delays, and ACK
falls at 48 ns. The block has no completion detector, so the bench drives ACK
itself. Each CO rail carries 5 fF, and the edges take 0.2 ns.

================  ===========  ===========================================
A + B + CI        Carry run    Purpose
================  ===========  ===========================================
00 + 00 + 0       0            no carry
55 + AA + 0       0            CO false through all eight bits
10 + 10 + 0       1            each carry length from 1 to 8
06 + 02 + 0       2
07 + 00 + 1       3
78 + 08 + 0       4
1F + 01 + 0       5
FC + 04 + 0       6
7F + 00 + 1       7
FF + 00 + 1       8            CI rises last, at 2.0 ns, for the latency
00 + FF + 1       8
FF + 01 + 0       8            all ones plus one
5A + 3C + 1       3
AA + 55 + 1       8
FF + FF + 1       1            carry generated in every bit
80 + 80 + 0       1
================  ===========  ===========================================

The post script benches/chain8_count.py reads every pair of the block from
the waveform. A both-high event is an interval in which both rails of one pair
are above vdd/2, with the rails taken as straight lines between samples. The
carries are sampled 20 ns after the last input edge of each phase, so a carry
that arrives late counts as wrong. The latest carry of a phase is the last
crossing of vdd/2 by any CO rail before that sample, timed from the last input
edge and worst over the operands, and it gives the margin to the deadline.
The script also prints the forward carry latency of the operand FF + 00 + 1,
from CI_T at vdd/2 to CO_T[7] at vdd/2, and the mean step per bit from
CO_T[0] to CO_T[7].

The figures below come from ``signoff sim signoff/vudra_central.toml chain8``
on the routed block. ``signoff run signoff/vudra_central.toml`` gave the same
counts and latency.

====================  =======  ==============  ==============
Figure                Unit     tt_025C_1v80    ss_100C_1v60
====================  =======  ==============  ==============
both_high_count       events   0               0
wrong_count           results  0               0
Latest carry, valid   ns       7.27            11.84
Latest carry, spacer  ns       9.60            15.30
CI to CO[7]           ns       6.76            10.97
Step per bit          ns       0.765           1.252
====================  =======  ==============  ==============

The step per bit is the carry delay of vudra_drcarry_1 loaded by the next
carry gate and its wiring. Beside it, the slowest carry delay of
sky130_fd_sc_hd__maj3_1 in doc/comparison.rst is 0.422 ns at tt and 0.706 ns
at ss, at 6 fF. tests/test_chain8_latency.py compares the latency with a
measure of a separate run and with a sum of the Liberty delays along the
chain. With the 0.55 um pull-up stacks of the first carry gate the chain
returned to spacer about 2.3 ns per bit at ss, 20.5 to 22.1 ns after the last
input, and chain8_carry counted 17 late results, which is why the stacks were
widened (section 5.5).

The bench chain8_leakage (benches/chain8_leakage.py) sets the block in the
state in which it waits between operands, with every input pair in spacer,
RESET_B high and ACK low, so every latch is open and low. In the same ngspice
run it holds eight extracted sky130_fd_sc_hd__fa_1 in a ripple chain, each
CIN fed from the COUT below, at the input state of greatest leakage. That
state is chosen by dynamic programming over the carry from the leakage of one
fa_1 in each of its eight states, and it is A = B = CIN = 1 in every bit at
both corners. Leakage is vdd times the current from VPWR, and the current into
VGND must agree within 5 %. The figures below are in pW, from ``signoff sim
signoff/vudra_central.toml chain8_leakage``.

======================  ==============  ==============
Figure                  tt_025C_1v80    ss_100C_1v60
======================  ==============  ==============
vudra_chain8 in spacer  185.8           641.2
eight fa_1, worst       103.4           165.8
Ratio                   1.80            3.87
======================  ==============  ==============

The ratio is the stretch row chain8_leak of signoff/vudra_central.toml, whose
limit is 1.0. It is printed and gates nothing, and the miss is listed in
signoff/pending. tests/test_chain8_leakage.py compares the ratio with a sum of
the leakage of the single extracted cells in the same states.
