=========================
VUDRA Plan Design Review
=========================

1 Findings on the plan
======================

Findings 1 to 11 were raised against the library plan before any cell was
drawn, and the plan was changed for each except finding 10. Template numbers
and limits are those of specification.rst, cited by section. A part marked not
built yet will carry its test when it is built. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss_100C_1v60 a keeper nfet of W 0.42 / L 0.5 um sinks 38 to 41 uA against 6 uA from a
       stack of four 0.42 um pfet_01v8_hvt, so NZ stops at 0.063 V (trip point 0.69 V) and the
       gate never returns to spacer. vudra_c2r_1 stops at 0.14 V, and RESET_B cannot clear it
       because its foot cut only the pull-down stack. An 8-bit probe that powered up with both
       rails high stayed there.
     - serious
     - The hold-valid keeper conducts only through nfets gated by the input rails, so it is
       off while the spacer pull-up is on. The keeper pull-down of vudra_c2r_1 runs through
       nfets gated by A and B and through the RESET_B foot. Each evaluating network must carry
       at least twice the current of the keeper branch that opposes it at ss.
     - For vudra_c2r_1: tests/test_keeper.py on the schematic gives the pull-down 5.04 times
       the keeper pfet at ss (8.14 at sf, 4.03 at fs), signoff logic passes at both corners,
       and the project's row c2r_reset takes Y from high to 0.1 vdd in 2.93 ns at most at
       ss (limit 5 ns), in signoff run signoff/vudra_central.toml. For vudra_drprop_1 the
       same test gives each of the four pull-down paths 9.47 times the hold-spacer keeper at
       ss (14.66 at sf, 7.15 at fs), and each pull-up meets only the leakage of the
       hold-valid keeper, whose foot is off in spacer. vudra_drcarry_1 gives the same
       figures, with its foot on P and CI. The other dual-rail cells are not built yet.
   * - 2
     - A pfet_01v8_hvt of W 0.42 / L 0.5 um stops ngspice at ss with a negative Dsub, and so do
       W 0.42 and 0.45 um with L from 0.45 to 0.6 um, while tt runs. Each ss run of a cell with
       such a keeper would abort, and a check that cannot run fails.
     - serious
     - Long keepers (specification section 3.1), and a device table of each size that the
       generators may emit.
     - tests/test_devices.py runs an operating point of every device-table entry at
       tt_025C_1v80 and ss_100C_1v60, and a case shows that W 0.42 / L 0.5 um pfet_01v8_hvt
       aborts at ss. The keepers of vudra_c2r_1 (pfet 0.55 / 1.00, nfet 0.42 / 1.00) are
       entries of that table, and every ss run of the cell in the sign-off completes.
   * - 3
     - With the ngspice default gmin every off device read about 1.8 pA (a lone off nfet
       1.84 pA, a two-stack 1.83 pA), so stacking did not show. The fa_1 reference of 33.6 to
       41.4 pW at tt was mostly gmin, and is 5.6 to 12.9 pW at the lower gmin.
     - serious
     - The gmin of specification section 3.2 in all simulations. The plan's reference figures
       were taken again.
     - gmin is set in the [spice] options of the locked limits, in tests/test_devices.py and
       in the characteriser. tests/test_char.py::test_leakage_a_high compares the Liberty
       leakage of vudra_inv_1 with A high against a plain .op at 1e-15 S within 2 %; the
       fa_1 chain reference waits for the chain_leak bench, not built yet.
   * - 4
     - The bench costs were missing from the CI budget. A 10 ms hold sample at a 1 ns step took
       551 s, one 80 ns four-phase cycle of an 8-bit chain took 5.2 CPU-s, and the first bench
       plan came to about 2,440 CPU-s before any signoff check.
     - serious
     - An explicit time step in each deck (growing in the hold bench while the inputs are
       static), targeted rca8 operand pairs, the 30 hold samples at ss in the central
       configuration only, and a budget for each stage.
     - .ci/run prints the time of each stage.
   * - 5
     - An hvt-to-svt exchange of any one pull-up of vudra_drprop_1 moved its spacer leakage at
       ss by 1.4 % at most (19.24 to 19.51 pA), because each short pfet is on or stacked. No
       honest limit catches that.
     - moderate
     - The fault is planted on the pull-up of vudra_inv_1, a lone off device with A high (an
       off pfet_01v8 of W 1.0 um leaks 279 pA at tt, an hvt device 4.6 fA).
     - Two [[fault]] entries with one patch of the vudra_inv_1 generator. inv_svt_pullup_lvs
       fails lvs and inv_svt_pullup_leakage fails leakage_inv_1_tt (signoff faults check).
       For the drawn vudra_drprop_1 the failing case does not hold, see finding 19.
   * - 6
     - If only A[1:0] is cycled, S[7:2] never becomes valid and DONE never rises, so EN stays
       high, the latches keep the first word, and S[1:0] makes 2 transitions instead of 8.
     - moderate
     - All operand bits run the four-phase handshake, the bits other than A[1:0] carrying 0.
     - The bus2_transitions bench on the extracted vudra_rca8, not built yet.
   * - 7
     - With set_disable_timing on the EN inverter no OpenSTA path holds DONE to EN, so the
       reported cycle time lacks twice the inverter and buffer delay.
     - moderate
     - The cut arc is timed separately by the same timer, and the cycle time is twice the sum
       of the forward latency and the cut arc.
     - The cut arc recomputed from the Liberty tables at one load against the timer's figure,
       in the timing run of vudra_rca8, not built yet.
   * - 8
     - vudra_chain8 is routed before vudra_fill_1 is drawn. A one-site gap between two n-wells
       breaks nwell.2a and leaves a well without a tap, so the routed block fails DRC.
     - serious
     - vudra_tapvpwrvgnd_1 fills gaps until vudra_fill_1 exists.
     - signoff's routed check on vudra_chain8, whose empty sites flow/place.tcl fills with
       vudra_tapvpwrvgnd_1. It passes in signoff run signoff/vudra_central.toml.
   * - 9
     - The area goal of twice the kit cell cannot be met. vudra_drprop_1 has 14 pfets and needs
       14 to 16 sites (22 to 26 um2) against 17.5 um2, and a 72-transistor adder bit needs 36
       to 46 sites against 25.
     - moderate
     - Area is reported as a ratio to the kit counterpart, and the goal is an adder bit within
       three times sky130_fd_sc_hd__fa_1.
     - vudra_drprop_1 is 24 sites wide (38.36 um2), 4.38 times sky130_fd_sc_hd__xor2_1, in
       doc/comparison.rst (make compare on the extracted cells), and vudra_drcarry_1 is
       27 sites (43.16 um2), 4.31 times sky130_fd_sc_hd__maj3_1. The adder bit waits for
       vudra_drsum_1.
   * - 10
     - A schematic vudra_drprop_1 in spacer leaks about 4.7 pA at tt, above the 3.2 pA of one
       fa_1 in state 000, and the datapath holds about 550 transistors against 224, so the
       leakage goal below the fa_1 chain is not expected to be met.
     - moderate
     - None, because the limit is the user's figure. It stays a stretch row that prints the
       miss. The levers are diffusion area, shared diffusion and fewer devices per rail.
     - The chain_leak bench on the extracted vudra_rca8 at both corners, not built yet. The
       drawn vudra_drprop_1 leaks 5.36 pW in spacer at tt_025C_1v80 and 17.53 pW at
       ss_100C_1v60 in the leakage bench of signoff run signoff/vudra_central.toml. The
       routed vudra_chain8 in spacer leaks 1.80 times eight extracted fa_1 at their worst
       state at tt and 3.87 times at ss (185.8 against 103.4 pW, 641.2 against 165.8 pW,
       chain8_leakage bench of signoff sim), so the stretch row chain8_leak is missed.
   * - 11
     - With a very weak keeper (L about 8 um, which finding 1 would otherwise have needed) the
       fall of B lifted the internal node of vudra_c2r_1 to 0.43 V and pulled Y down to
       1.41 V, below the hold limit.
     - moderate
     - The conditioned keeper of finding 1 is strong enough to hold NY through it.
     - benches/c2r_hold.sp measures each window from its opening edge. In signoff run
       signoff/vudra_central.toml the lowest high level was 0.946 vdd and the highest low
       level 0.030 vdd, and over 30 mismatch samples at ss 0.945 and 0.031. Most of the dip
       is the input edge coupling into Y, not charge sharing.

2 Findings of the second reading
================================

Findings 12 and 13 come from a second reading of the plan, without simulation.
The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Planned fix
     - Covered by
   * - 12
     - No row checks the sum of the adder. With A_T and A_F exchanged at the vudra_drcarry_1 of
       bit 3 in the vudra_rca8 netlist the carry is wrong, yet LVS passes because the layout
       follows that netlist, rca8_exclusive stays 0, rca8_order passes, bus2_transitions
       reads only S[1:0], and the cell logic checks pass.
     - serious
     - A row with a maximum of 0 that counts, at each rise of DONE over the operand set and
       skews, the cases in which S and CO are not a valid word equal to A + B.
     - That row on the extracted vudra_rca8, not built yet and listed in signoff/pending
       (rca8_sum). In the cell itself the exchange is caught: the fault entries
       drcarry_swapped_a_logic (generator and schematic) and drcarry_swapped_a_lvs (generator
       alone) fail logic and lvs in signoff run signoff/vudra_central.toml. In the central
       block the fault entry chain8_swapped_a exchanges the rails at the carry gate of bit 3
       in the vudra_chain8 netlist, and so in its schematic, and must fail chain8_carry. In
       signoff run signoff/vudra_central.toml it gave 11 wrong results at both corners.
   * - 13
     - The cell_leakage limit is the datasheet maximum, and the datasheet comes from the
       Liberty file characterised on the same netlist. A layout change that raises leakage
       tenfold raises the limit with it.
     - serious
     - A fixed ceiling for each cell and corner in the locked limits, set from schematic
       estimates and the kit's full adder and never from the Liberty file, which every
       spacer, valid and held state must meet (specification section 9).
     - The fixed ceilings of the locked rows leakage_CELL_CORNER. Those of vudra_inv_1 and
       vudra_c2r_1 pass in signoff run signoff/vudra_central.toml, and the inv_svt_pullup
       patch fails leakage_inv_1_tt there as the fault inv_svt_pullup_leakage.

3 Findings of the review of the central cells
=============================================

Findings 14 to 17 come from a review of the changed plan, the locked limits and
a few one-cell simulations. The fixes are in the plan and the locked limits. The
findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - If the vudra_cd2_1 that pairs S[7] with CO has CO_F on both of its B rails in the
       vudra_rca8 netlist (LVS follows the netlist), the detector never completes for
       255 + 1, DONE never rises, and a sum row that counts results only at a rise of DONE
       reads 0. The order row then has no edge to measure.
     - serious
     - rca8_sum counts one result for each operand, wrong when DONE does not rise within
       40 ns of the last valid input or when S and CO are wrong at that rise. A missing DONE
       edge is a failed measure of rca8_order.
     - rca8_sum and rca8_order on the extracted vudra_rca8, not built yet and listed in
       signoff/pending.
   * - 15
     - One leakage deck for every cell instantiates cells that the central configuration
       does not list. ngspice stops on the unknown subcircuit, so every central leakage row
       fails on a clean copy and the leakage fault of vudra_inv_1 cannot be caught.
     - moderate
     - Each configuration has its own bench named leakage whose deck holds exactly that
       configuration's cells. Both decks are written from one list of cells and states.
     - benches/write_leakage.py writes benches/leakage_vudra_central.sp from the stable
       states of the cell descriptions cells/*/*.char.toml, which the characteriser reads
       too, a test compares the committed deck with a fresh one, and the four central
       leakage rows of vudra_inv_1 and vudra_c2r_1 pass in the signoff run of section 4.
   * - 16
     - A schematic C-element of the planned topology without its keeper held Y high at tt
       and held Y low at both corners, but at ss Y fell through 0.9 vdd after 0.96 ms.
     - moderate
     - The fault entry names the row c2r_hold_high, and the plan states that the hold-low
       rows do not exercise the keeper.
     - The c2r_no_keeper fault entry. For the drawn cell it is not caught, see section 4.
   * - 17
     - At tt an off pfet_01v8_hvt with its gate high and its drain low draws 2.25 pA at
       W 0.42 um and about 1.4 to 1.5 pA at W 0.55 to 1.1 um from drain to body, against a
       few fA of channel current. This gate-induced drain leakage is 97 % of vudra_inv_1
       with A high, and it put a C-element with 0.42 um pfets at 9.38 pW against a 10 pW
       ceiling.
     - moderate
     - The levers are fewer such devices, none in the 0.42 um bin, and long channels where
       speed allows. The tt ceiling of vudra_c2r_1 is 15 pW and that of vudra_buf_4 25 pW.
     - The pull-up stack, reset pfet and keeper pfet of vudra_c2r_1 are 0.55 um wide, the
       last two 1.0 um long. In signoff run signoff/vudra_central.toml its highest state
       at tt_025C_1v80 is 6.20 pW against the 15 pW ceiling, with A and B high or with Y
       held high under B high, where the B pfet at NY, the reset pfet and the keeper pfet
       all have their gate high and their drain low. vudra_drprop_1 holds no pfet of
       0.42 / 0.15 and its hold-spacer keeper is 0.42 / 1.00 (0.68 pA in doc/device_leakage.rst).
       Its highest state at tt is 6.80 pW against the 20 pW ceiling, and doc/comparison.rst
       sets it beside xor2_1 (3.13 pW at most).

4 Findings of the C-element step
================================

One case came from the fault runs of vudra_c2r_1. It is listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - With both keeper branches left out of the generator and the schematic (fault
       c2r_no_keeper), the drawn cell still held Y high at 0.979 vdd or more over 10 ms at
       tt_025C_1v80 and ss_100C_1v60 in the faults run, so the row c2r_hold_high does not
       catch it as finding 16 expected. The n+ junction on NY balances the pfet leakage
       into it. At sf and fs, 100 C, 1.60 V the keeperless cell lost the hold: at fs Y fell
       from high to 0, and at sf Y rose from low to vdd (tests/test_c2r_skewed.py on the
       extracted fault). With the keeper the cell held at both skewed corners (0.942 and
       0.030 vdd at worst).
     - moderate
     - None to the design. The fault stays open in signoff/pending, and the project's own
       test runs the hold bench at sf and fs on the extracted cell.
     - The fault entry c2r_no_keeper_skewed, which tests/test_c2r_skewed.py catches.

5 Findings of the dual-rail gate step
=====================================

One case came from a run of the drawn vudra_drprop_1 with one pull-up device
exchanged. It is listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - Finding 5 expected an hvt-to-svt exchange of any pull-up of vudra_drprop_1 to move its
       leakage by 1.4 % at most, because every short pfet is on or stacked. That holds in
       spacer, but not in a held state. With only B_T high and P_T held high, the three other
       pfets of the NP_T stack are on and the pfet next to NP_T alone stands off the supply.
       Exchanged for pfet_01v8 in the extracted netlist, it raised that state from 6.80 pW to
       111 pW at tt_025C_1v80, against the 20 pW ceiling, while spacer did not move.
     - moderate
     - None to the design. The leakage rows of a dual-rail gate hold every held state, so
       they would catch such an exchange in this cell. The svt fault stays on vudra_inv_1,
       whose patch also changes the drawn implant.
     - tests/test_drprop_svt.py runs both netlists in one operating point at tt and holds
       the held state above the ceiling and the spacer within 1 %.

6 Findings of the review for step 6, step 7, retention and the budgets
======================================================================

Findings 20 to 24 come from a review of the plan for the step-6 and step-7
cells, the retention configuration and the CI budgets, in which the planned
networks were enumerated at switch level and the built cells were run at the
five retention corners. Findings 18 and 19 are the project's own, so these
continue at 20. A part marked not built yet will carry its test when it is
built. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - If the S and CO networks of vudra_drha_1 shared their foot nfets, then at A = 1 and
       CI = 0 node NS_F would discharge through four on nfets (CI_F, CI_F, CI_F, A_T) and
       NCO_F, so S_F would rise beside S_T. One shared foot alone already fails at A = 0,
       CI = 0 or at A = 1, CI = 0.
     - serious
     - The two gates of vudra_drha_1 have separate networks, each with its own feet. No
       input code, valid or mixed, may make a conducting path between two internal nodes
       that must differ.
     - Not built yet. The switch-level test over every input code of each dual-rail
       schematic, with the shared-foot network as its own failing case, and signoff's
       logic check on vudra_drha_1 come with that cell.
   * - 21
     - Entering the held-valid state of vudra_drcarry_1, P and A return to spacer together
       and couple 0.4 fF into CO_F, which dips to 0.888 to 0.896 vdd for a few picoseconds
       at all five retention corners while NCO_F moves by 2 mV. A retention window that
       opens at the input edge fails a cell that holds.
     - serious
     - Each retention window opens 1 ns after the last input edge, so the retention rows
       judge the keepers against leakage. Coupling at the edges stays with c2r_hold and the
       logic check.
     - Not built yet. The rows retention_gates_high and retention_gates_low of
       signoff/vudra_retention.toml, listed in signoff/pending until that configuration
       is written.
   * - 22
     - The central run took 1263 s on 2 cores, of which 854 s were faults, because each
       logic fault reran the whole logic check with vudra_chain8 (about 275 s each). The
       characteriser took 400 s for five cells and pytest 340 s, against budgets of 240 s
       and 180 s, and at the same rate nine cells would need about 13.5 minutes.
     - serious
     - Every fault names the item that it must fail. The characteriser loads one model
       section per process, steps by 25 ps with a finer run for fast edges, closes each
       window one settling time after a second ramp, settles for 3 ns at tt against 4 ns
       at ss, and sizes its pool by the CPUs it may use. The kit comparison steps by
       10 ps and is held to its inputs by digests, and the slowest tests shorten their
       runs and go to two pytest workers.
     - Stage times that ``make`` and ``make test`` write into build/stage_times, printed by
       .ci/run on every landing. In a run of .ci/run on a clean clone pinned to 2 cores
       (taskset -c 0,1), the two logic faults took 4 s and 16 s after their builds, where
       each had taken about 275 s, and the fault run's logs show each narrowed to its own
       cell. signoff reruns all 12 lvs items whichever item a fault names, which costs
       about 7 s a fault.
   * - 23
     - The retention configuration is of kind analog and has no Liberty checks, so the arcs
       of vudra_drsum_1, vudra_cd2_1 and vudra_drha_1 would first be judged in the full
       run, beside the step-7 cells.
     - moderate
     - None to the order. The central run holds the three sequential central cells with
       their arcs and statetables, and a cells configuration needs a routed block that uses
       its row cells, which only vudra_rca8 does for the step-6 cells.
     - ``make test`` runs the central configuration. The retention and full configurations
       follow it in that order as they are written, and both are listed in
       signoff/pending until then.
   * - 24
     - With vudra_buf_4 on its enable and vudra_fill_1 as its filler, a well error in
       vudra_fill_1 would fail the routed DRC of vudra_chain8 and stop CI before the run
       that judges vudra_fill_1.
     - moderate
     - vudra_chain8 keeps vudra_inv_1 on its enable and vudra_tapvpwrvgnd_1 as its filler.
       vudra_buf_4 and vudra_fill_1 are used in vudra_rca8 only.
     - signoff/vudra_central.toml lists no step-7 cell, and its routed check passes on
       vudra_chain8 in ``signoff run signoff/vudra_central.toml``.
