.. ----------------------------------------------------------------------
.. design_review.rst    Plan review findings and their cover
.. ----------------------------------------------------------------------

=====================
lutile design review
=====================

This document holds the project's table of the findings against the lutile
plan. Rows 1 to 10 are the findings of the plan's review. Rows 11 to 14 are
cases found by a second reading of the plan, in which nothing was simulated.
Row 15 was found by the schematic sizing runs of the MUX
(``benches/sizing/run.sh``), row 16 by the first measurement of the
extracted MUX, and rows 17 to 21 by a review of the changed plan. Rows 22 to
24 were found by runs made for a later review on the routed block, on an
extracted two-bit stage and on the extracted flip-flop, and rows 25 to 29 by
one reviewer's reading of the plan as changed for them. Figures that a row
takes from the reviews come from the reviewers' own estimates and runs, none
of which is in the repository, and figures of the project's own runs name
the run. Each row gives the case in which the plan as first written fails,
its severity, the fix now in the plan or the rule that the later part must
follow, and the test, bench row, fault or run that covers it. Where that
cover belongs to a later step of the order of work (architecture 14), the
step is named. Section numbers in parentheses refer to the architecture
plan.


1. Findings
===========

The findings and cases are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 7 27 22

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - MUX tree charge depends on the data
     - With the select pair next to the foot, S = 1 and A1 = 1, the
       unselected intermediate node reaches D_N through A0 and discharges
       only when A0 = 1, so the charge per cycle follows the data well
       beyond the 2% row. The clean MUX then fails its own row and leaves
       the precharge_removed fault nothing to break, and plain AND2, AO21
       and OA21 trees fail the same way.
     - high
     - Data pairs next to the foot, the select pair above them, and four
       precharged intermediate nodes (C1 to C4), so every cycle discharges
       the same nodes. AND2, AO21 and OA21 follow the same rule
       (architecture 3.1).
     - The charge_mux row at every corner and the precharge_removed fault
       on it (step 4).
   * - 2
     - Select pair cannot be mirrored
     - The mirror that swaps D and D_N maps S and S_N each onto itself, so
       their straps differ by at least 0.92 um (about 0.05 to 0.1 fF).
       Net P drives the select pair of two MUXes, which puts P and P_N
       about 3% apart on a 3 fF net against the 1% pair_cap_mismatch row.
     - high
     - Select straps drawn to equal length and layer mix, with a dummy
       extension on the shorter one, and the extracted wiring capacitance
       of every pin pair held to the cell_pair_mismatch row
       (architecture 3.1 and 11).
     - The cell_pair_mismatch row (step 4), then pair_cap_mismatch on the
       macro (step 5).
   * - 3
     - CI time over budget
     - The macro runs of the first plan (sine and PRBS at three corners,
       ten mismatch samples, a second fault on the macro row and a speed
       search) came to about 84 CPU minutes by estimate, and the cell
       benches with 50 mismatch samples to about 20 more. With
       characterisation and signoff's own checks, CI cannot end within
       60 minutes on 2 cores.
     - high
     - The speed search moves out of CI into ``make speed`` and is
       reported. The PRBS and macro mismatch rows run at tt only, the
       precharge fault is judged on the cell row only, and each cell has
       one bench with 20 mismatch samples, against 5 on the macro
       (architecture 9, 11 and 12).
     - The time of each stage printed by ``.ci/run`` (from step 1). The
       first macro landing times one macro run on the CI machine and
       corrects the budget table (steps 5 and 6).
   * - 4
     - Same neighbours impossible on adjacent tracks
     - With P0 on track k and P0_N on track k+1, the outer neighbour of
       one net is never that of the other, so the first bound is unsat and
       every placement fails. Adjacency terms over about 220 segments
       would also give about 24,000 disjunctions.
     - high
     - The tracks beside a pair, other than the partner, are empty or
       carry a VGND shield over the pair's span. Channel capacity (three
       tracks per pair plus one) is checked before z3 is called, and
       adjacency terms are written only within a channel (architecture 6).
     - ``tests/cases/add4.toml`` solving within its rlimit, and a case
       with too small a channel that must fail before z3 with a message
       naming the channel (step 5).
   * - 5
     - Unknown z3 answer passes
     - Bounds L0 and L1 are sat and L2 answers unknown on its rlimit. The
       first plan stopped there, wrote the tile of L1 and exited 0,
       although the requirements count an unknown answer as a failure.
     - high
     - The bound is lowered in a fixed number of steps and the descent
       stops only on unsat. Unknown or resource-out at any step exits
       non-zero and writes no tile (architecture 6).
     - A test case with a tiny rlimit that must fail (step 5).
   * - 6
     - Pending rows miss signoff items
     - At the first landing the locked limits list every cell, the macro
       and every specification row, so the checks of all unbuilt parts
       fail. Rows under the project key "unbuilt" cover none of those
       items, and the verdict would be SIGNOFF FAIL.
     - high
     - Every open signoff item has a pending row under its own key
       (lutile:CHECK or lutile:CHECK:ITEM). Rows under "unbuilt" name
       only the parts that signoff has no item for (architecture 10).
     - The first landing's CI verdict (SIGNOFF OPEN).
   * - 7
     - Macro latency is three cycles
     - An input captured at 0.5T crosses the stage boundary at 1.5T and
       reaches the output flip-flops at 2.5T, so its sum is valid in
       cycle 3. A bench that compares sum(k) with the inputs of cycle k-2
       reports wrong sums.
     - medium
     - The latency is three cycles, and the benches read it from the adder
       description (architecture 6).
     - The Icarus run of the block netlist (``tests/block.rs``), which also
       fails with the latency one cycle off (step 3), and the
       charge_sine_errors and charge_prbs_errors rows (step 6).
   * - 8
     - First OpenROAD block lacks cells
     - lu_inv_1 appeared only in the compare tail, which needs AND2, AO21
       and OA21, and the clock used lu_buf_4. All of these arrive with
       step 7, so the first block could not use every first cell.
     - medium
     - Until step 7 the block is the adder alone, with its clock driven
       through pairs of lu_inv_1. The routed item stays pending for the
       cells that the block cannot use yet (architecture 7).
     - The routed check's DRC and LVS on the four-cell block (step 3).
   * - 9
     - Rust re-check stops the pair_length_removed fault
     - With the equal-length constraint deleted from the SMT model, a Rust
       re-check of every constraint rejects the model and ``lutile place``
       exits non-zero. The crash counts as no catch in signoff.
     - medium
     - The Rust re-check covers legality only (overlap, rows, tracks, tap
       reach and connectivity). Pair symmetry is judged on the extracted
       netlist by the paircap bench (architecture 6).
     - The pair_length_removed fault entry failing spec:pair_cap_mismatch
       (step 5).
   * - 10
     - Tap reach at row ends
     - A row with one tap column at its left end, followed by a full adder
       and a flip-flop column, leaves diffusion about 25 um from the ptap,
       beyond the 14.9 um of Magic's LU.2 and LU.3. The rule on the
       spacing of tap columns holds trivially for such a row.
     - medium
     - Every non-tap slice lies within 13.8 um of a tap column in its own
       row, row ends included, in the z3 model and in the Rust re-check
       (architecture 6).
     - The macro's DRC in signoff with Magic's full rules, and a placement
       case with a slice out of reach that must be rejected (step 5).
   * - 11
     - No hold limit for return-to-zero data
     - A bit passed directly from one flip-flop to the next returns to
       zero about one precharge and one inverter delay after CLK falls,
       while the receiving master starts only after its own clock
       inverter. A receiving clock later than that margin leaves the
       master with D = D_N = 0, and the bit is lost whatever the clock
       period.
     - high
     - The master of lu_rzdff_1 stores each rail of D in its node SM at
       any time while CLK is high, and after the CLK fall evaluates M from
       SM through its clocked head; M then resets SM (specification 5.2).
       The master needs no D after its own edge, and a return to zero
       after the edge only holds SM low until D falls, after M has risen.
       The first drawing reached the same with an input stage that closed
       two inverter delays after the CLK fall (architecture 3.2, 4, 6
       and 7).
     - The dff_skew_tolerance row at every corner, which the rzhold bench
       meets with every step of its sweep from 100 ps early to 100 ps late
       in the signoff runs of commit 1cfbd79 and, on the redrawn flip-flop,
       of commit 5d59508 (step 4, specification 5.9),
       the hold report of the routed block (``build/block/timing.rpt``,
       OpenSTA at tt only, gating nothing, since signoff's routed check
       judges no timing), which gave 0.41 ns of hold slack in the
       ``make block`` run of commit 1cfbd79, and the same check on the
       macro (step 5).
   * - 12
     - Charge rows miss a moving current waveform
     - A carry that arrives one MUX delay later draws the same charge
       later in the cycle, so every spread row can read near 0% while the
       current waveform still follows the data. Only the reported spur
       rows would show it.
     - high
     - The two data inputs of every later carry MUX arrive together,
       through a delayed clock on that MUX or matched delay cells on A(i)
       (architecture 6). The waveform difference of the external supply
       current, at equal clock phase and relative to its peak, is a gated
       figure (architecture 9 and 11).
     - charge_sine_wave and charge_prbs_wave (max 5 %) and
       charge_sine_wave_mc (max 6 % in every sample), with their benches
       (step 6).
   * - 13
     - Macro bench operands undefined
     - The plan gives each macro bench one input and leaves the second
       operand and the carry-in open. A sine on A with B = 0 and CI = 0
       never raises a true carry rail, and one PRBS on both operands holds
       P at 0, so the carry path is never exercised.
     - high
     - A, B and CI are set in every cycle of both benches, so that every
       full adder sees all eight input combinations within the measured
       period, and each bench prints that count for the worst full adder
       (architecture 9). ``lutile::block::sine`` and ``prbs`` hold these
       operands, and ``tests/block.rs`` checks them against the tables of
       the plan.
     - charge_sine_cover and charge_prbs_cover (min 8, step 6).
   * - 14
     - CLK low time ignores the flip-flop master
     - The master of lu_rzdff_1 evaluates while CLK is low, but the
       minimum low time counts only precharge and return to zero. A 500 ps
       low phase can then pass min_precharge before the master has
       resolved, and Q is wrong.
     - medium
     - For lu_rzdff_1, min_precharge and min_evaluate must be the shortest
       phase that still gives correct Q and Q_N in the following cycles for
       both data values, and master evaluation joins the T_low condition
       (architecture 4). The redrawn master evaluates M after the CLK fall
       and resets SM from M; on the schematic SM is back above 50 % of VDD
       94, 148 and 63 ps after M rose, at tt, ss and ff (sizing 5.2).
     - The min_precharge and min_evaluate rows at every corner, from the
       margins bench (``lutile margins``, specification 8), which judges Q
       and Q_N of lu_rzdff_1 in every cycle of a run whose every low or
       high phase is shortened. Both rows pass in the signoff runs of
       commit 1cfbd79 and, on the redrawn flip-flop, of commit 5d59508
       (status section 9).

   * - 15
     - Foot nodes charge while an input stays high
     - The foot nodes FA to FD are not precharged. A data input that is still
       high after CLK falls joins its foot node to the precharging
       intermediate node, and the foot node draws charge from VPWR until the
       input returns to zero. At tt the schematic charge per cycle was
       21.60 fC with the inputs falling with CLK, 24.79 fC 100 ps after it and
       25.02 fC 200 ps after it, in the MUX run of ``benches/sizing/run.sh``
       at commit 898b1ba (sizing 3.4). The charge is equal for every
       vector of one cell.
     - low
     - None in the cells. In a chain every input returns to zero along the
       same path whatever its value, so the late return moves the mean and
       not the spread. The charge benches drive each cell through real
       return-to-zero inputs, and charge_mux takes its inputs from three
       MUXes clocked with it.
     - The charge_mux bench (step 4), and charge_sine and charge_prbs
       (step 6).

   * - 16
     - Drawn MUX fails its own charge row
     - The extracted lu_dcvsmux2_1 at tt, with 5 fF on each output, drew
       31.04 to 32.07 fC per cycle, a spread of 3.26 % against the 2.0 %
       of mux_charge_spread. That measurement was made for the review and
       is not in the repository. A later run of the charge_mux bench on the
       same drawing, also not committed, gave 3.0 % to 3.1 % at every
       corner (specification 4.3). D carries more wiring than D_N, and S
       couples more strongly than S_N to both dynamic nodes.
     - high
     - Every true/complement net pair of a cell, inner nodes included,
       carries equal total capacitance and couples equally to the other
       pairs and the supplies (architecture 3.1). The redrawn MUX balances
       D and D_N and exchanges the tracks of the select straps, so that
       S_N's shape is the mirror image of S's (specification 4.2 and 4.3).
     - mux_charge_spread at every corner, mux_charge_spread_mc and
       cell_pair_mismatch, with the cellpair and charge_mux benches and the
       precharge_removed fault (step 4).
   * - 17
     - Three delayed carry levels miss the ss high phase
     - With P loaded by two select pins, a step of about 550 ps per level
       at ss, and t_cq and setup of the flip-flop, a stage of three
       delayed levels leaves no room for 50 ps of skew in a 2.0 ns high
       phase.
     - high
     - Only the later carry MUXes get equal arrival. The budget is written
       with real loads, skew and setup, and the macro may take a high
       phase of up to 60 % at 250 MHz (architecture 6).
     - charge_sine_errors at ss and the extracted two-bit stage run before
       placement (step 5).
   * - 18
     - A gate's own return to zero breaks the 50 ps skew
     - A MUX between two flip-flops returns X to zero 65 to 74 ps after
       CLK falls at ff, a figure of the review whose run is not in the
       repository. A receiving master that reads D after its own
       edge and runs 50 ps late sees D = D_N = 0.
     - high
     - The driver's return to zero is designed against the receiving
       latch's window on both sides. lu_rzdff_1 stores each rail in SM
       while CLK is high and needs no D after its edge (row 11), so an
       early return to zero of the driver finds the bit stored, and a late
       one meets an SM that is already low. The rzhold bench must show it
       (architecture 4).
     - dff_skew_tolerance at every corner, met by the rzhold bench on
       both the flip-flop-to-flip-flop path and the MUX between two
       flip-flops in the signoff runs of commit 1cfbd79 and, on the
       redrawn flip-flop, of commit 5d59508 (step 4), and the
       routed block's hold report (``build/block/timing.rpt``, at tt only,
       step 3).
   * - 19
     - CI budget counted a macro of 600 devices
     - 12 MUXes of 24 devices and 21 flip-flops of at least 24 devices
       make about 850, and the 780 simulated ns of the macro rows cost
       about 53 CPU minutes. The drawn lu_rzdff_1 had 58 devices at
       step 2, so the macro holds about 1,510 before its equalising cells,
       which raises that estimate to about 94 CPU minutes. Row 26 counts
       the 60 devices of the present flip-flop.
     - high
     - The budget is taken from the device count, and the first macro
       landing measures a macro run on 2 cores. Where the total is over,
       the runs are made faster, never fewer (architecture 12).
     - The stage times of ``.ci/run`` on 2 cores at the first macro
       landing (step 5).
   * - 20
     - min_evaluate never judged the shortened evaluation
     - A 100 ps high phase at ss lets no output rise, and the following
       precharge resets every node, so every later cycle is correct and
       the search ends at its floor.
     - medium
     - The outputs evaluated in the shortened phase are judged in that
       phase, at 90 % of VDD at its end with 5 fF on each output, and the
       following cycles as well (architecture 9).
     - The min_evaluate and min_precharge rows at every corner, from the
       margins bench (specification 8). Its searches fail unless the
       ramp-long phase of 50 ps fails and the nominal 2 ns passes, and
       ``tests/margins.rs`` repeats both figures at tt in a transient of
       its own, correct at the figure and wrong 20 ps under it.
   * - 21
     - Spur rows of the plan disagreed with the locked file
     - The plan named a spur figure with a maximum of -40 dB where the
       locked row reads charge_sine.spur_below_clock_db with a minimum of
       40.
     - low
     - The plan uses the locked name and sense (architecture 9 and 11).
     - The spur rows once their bench exists (step 6).
   * - 22
     - The first block's clock tree fails setup, skew and slew at ss
     - The routed block clocks its 33 cells through five levels of
       lu_inv_1 pairs with unequal fan-out. Timed by OpenSTA with the kit's
       OpenRCX parasitics at ss, it shows -59 ps of setup slack (r1_b2
       through three MUXes to r2_s3/D_N), 203 ps of skew between a sum MUX
       and the flip-flop it feeds (126 ps at tt), and clock slews of up to
       0.35 ns on the CLK pins of 21 flip-flops against the Liberty's
       0.25 ns. An Icarus run with delays from the same parasitics loses
       every vector at ss, because the SDC gives no timing for the inputs'
       return to zero and the input flip-flops' clock falls 1.06 to 1.12 ns
       after the port's. The review's runs are not in the repository. The
       block's own report covers tt without wires and gates nothing.
     - high
     - lu_buf_4 is drawn ahead of the other late cells and the block's
       clock becomes a built tree of it. The SDC gives the timing of every
       port, and the blocksta bench times the routed block at each corner
       with OpenRCX parasitics under four locked rows (architecture 7 and
       11).
     - block_setup_slack, block_hold_slack, block_clock_skew and
       block_slew_violations at every corner from the blocksta bench, and
       the Icarus run with delays at ss and ff (step 5).
   * - 23
     - The later carry still moves with the data
     - On an extracted two-bit stage of the balanced MUX and the landed
       flip-flop, all gates on one clock, the carry of bit 1 crossed 50 %
       between 582 and 802 ps after the clock's rise at tt (932 to 1300 ps
       at ss), as the data chose C(1) or A(1). The external supply current
       differed by 2.85 % of its peak at tt and 1.34 % at ss, while the
       charge spread was 0.14 %, so no charge row would see it. A matched
       MUX delay on A(i) still left 2.60 % (one level) and 1.95 % (two
       levels) at tt, since C(i) arrives two levels after the flip-flops.
       The stage and its runs are not in the repository.
     - high
     - Each later carry MUX takes a delayed clock that rises at least 50 ps
       after its latest input at every corner, under mismatch and skew. On
       the review's stage eight lu_inv_1 pairs did so with 72 ps of margin
       at tt and 75 ps at ss, and brought the waveform difference to 0.14 %
       at tt and 0.19 % at ss for 8 % more charge (architecture 6). A 5 ps
       step added up to 1.9 % of false waveform difference there, so every
       waveform bench shows that its step is small enough (architecture 9).
     - The stage bench (step 5), then charge_sine_wave, charge_prbs_wave and
       charge_sine_wave_mc on the macro (step 6).
   * - 24
     - The flip-flop stores both rails when D swaps without returning to
       zero
     - On the extracted lu_rzdff_1 at tt, D swapped from 1/0 to 0/1 directly
       0.8 ns into the high phase, 1.2 ns before the capturing edge. The
       master stored both rails, and Q and Q_N both rose in the next cycle.
       signoff's ``legal = "D ^ D_N"`` admits that input and the Liberty's
       setup gives no warning of it. The library's own dual-rail gates
       never drive it, but a user can. The review's run is not in the
       repository.
     - medium
     - The datasheet and the Liberty state the input rule: each rail of D
       rises at most once while CLK = 1, and both are 0 while CLK = 0
       (architecture 3.2). The case is a test on the extracted flip-flop,
       kept as a listed miss unless the flip-flop is changed to survive it
       without weakening any row. The redrawn flip-flop does not survive it
       either: its master stores each rail in SM when the rail rises.
     - The test ``nrz_swap_without_return_to_zero`` in ``tests/nrz.rs``,
       listed as a miss in ``tests/misses`` while it fails. It cannot be a
       row of ``signoff/pending``, because the locked pending list lets the
       project add only rows whose reason starts with ``tool:``
       (architecture 10).
   * - 25
     - The delayed carry clock breaks the block's skew row
     - The block is built from the same adder description as the macro, so
       each later carry MUX is clocked through its delay chain and feeds a
       flip-flop directly. Skew taken as the difference in clock arrival
       between a cell and the flip-flop it drives is then the chain's
       delay, 678 ps at tt and 1044 ps at ss in the review's figures
       against the 50 ps row, and the tree builder cannot balance a CLK pin
       that sits behind a chain.
     - high
     - Skew is taken at each cell's clock entry. The input of a delay chain
       is the clock entry of the MUX behind it and a sink of the tree, and
       the chain's delay is a designed offset (architecture 4 and 7, and the
       description of block_clock_skew). Whether the chain rises after the
       first carry is checked on the stage and on the macro.
     - block_clock_skew at every corner once the block holds the chains,
       and the arrival condition of the stage bench (step 5).
   * - 26
     - The CI budget counted the flip-flop at 24 devices
     - The extracted lu_rzdff_1 has 60 devices and the MUX 26 (lvs in the
       signoff run of commit 1cfbd79), so the macro holds about 1,650
       devices, not 850. At the 6 ms per device and simulated ns that the
       review measured on the two-bit stage (KLU, 5 ps step), the 780 ns of
       macro rows cost about 130 CPU minutes, and about 320 with the 1 ps
       step of row 23, against about 80 left in a 60-minute run on 2 cores.
     - high
     - The budget is counted again from the extracted cells (architecture
       12). The flip-flop is redrawn with at most 40 transistors in at most
       40 sites (architecture 3.2). Solver settings are chosen on the stage
       where they move no figure by more than a tenth of itself, and the
       stage bench and the first macro landing measure the cost on 2 cores.
       No run is dropped to close the budget.
     - The cost figure of the stage bench and the stage times of
       ``.ci/run`` at the first macro landing (step 5).
   * - 27
     - The block's clock tree is built at tt and judged at ss
     - The block script reads only the typical Liberty, while the slew and
       skew rows hold at every corner. By the review's estimate a driver of
       lu_buf_4's strength that gives 0.25 ns into about 89 fF at tt gives
       0.40 ns at ss. The first block's skew grew from 126 ps at tt to
       203 ps at ss (row 22), so 50 ps at ss needs about 31 ps at tt.
       lu_inv_1 driving a single flip-flop CLK pin (14.2 fF in the ss
       Liberty of commit 1cfbd79) already rises in 0.27 to 0.29 ns at ss by
       the review's figures, past the 0.25 ns limit.
     - high
     - The tree is built from lu_buf_4 and repaired with the ss Liberty
       loaded beside the typical one (architecture 7), and the redrawn
       flip-flop accepts a clock slew of at least 0.5 ns (architecture
       3.2).
     - block_slew_violations and block_clock_skew at ss (step 5).
   * - 28
     - The high-phase budget counted the chain twice and bounded no
       arrival
     - As first written, t_cq + 2 t_mux + t_delay + t_mux + t_skew +
       t_setup came to 2.42 to 2.53 ns at ss against the 2.0 ns high phase,
       while the review's stage finished at 1.38 ns, because the later
       carry starts from its delayed clock and not after the first carry.
       Nothing required the first carry to arrive before the delayed
       clock. With 50 ps of skew between an input flip-flop and a chain,
       22 ps of the 72 ps margin at tt remain, and about 2.7 fF of route on
       C(i) at 12.1 ps/fF (ss) takes them, after which the later carry
       follows the data again. These figures come from the review's stage
       and its estimates.
     - medium
     - Architecture 6 sets two conditions: the delayed path ends within the
       high phase (1.59 ns at ss), and the first carry arrives at least
       50 ps before the delayed clock at every corner. Both are checked on
       the stage at tt, ss and ff with the route capacitance that the
       placement may give C(i), and the placement keeps to it.
     - The stage bench's figures at three corners (step 5), then the
       macro's waveform rows (step 6).
   * - 29
     - The first four cells cannot meet the block's slew row
     - The first four cells must pass every check and route before another
       cell is drawn, but no tree of lu_inv_1 meets 0.25 ns at ss (row 27).
       The four cells alone therefore cannot pass the block's slew row, and
       the plan moved lu_buf_4 forward to step 5 with no written reason.
     - medium
     - The first four cells passed their checks and routed with clean DRC
       and LVS at step 3, before lu_buf_4 (status sections 4 and 5 below).
       Architecture 14 gives the reason for drawing lu_buf_4 next, and the
       block's timing rows stay pending with that reason until it lands.
     - The pending rows of the four block timing rows, dropped when
       blocksta passes (step 5).
   * - 30
     - lu_rzdff_1 showed a rail early after a cycle without data
     - At ff, HM's charge and leakage raised M through a long high phase.
     - high
     - MHD discharges HM while D is high (specification 5.2).
     - longest_evaluate at ff (specification 8).

2. Status at the first landing
==============================

The first landing is step 1 of the order of work. It brings the row
template, lu_inv_1, lu_tap_1 and lu_dcvsmux2_1 through layout and
``signoff run`` in CI, with the mux_rails_swapped fault.

Of the fifteen rows, only row 6 is covered by what exists after step 1,
by the first landing's CI verdict (SIGNOFF OPEN). Row 3 is covered in part,
because ``.ci/run`` prints the time of each stage from the first landing
on. The budget itself can only be judged once the macro runs of steps 5
and 6 exist.

lu_dcvsmux2_1 carries the fixes of rows 1 and 2. Its data pairs sit next to
the clocked feet, its select pair next to D and D_N, and C1 to C4 each have
a precharge pfet. Its S and S_N straps run the same lengths of li1 and met1,
S with a dummy extension past its own pads (specification 4.2). The rows
that measure these fixes (charge_mux with the precharge_removed fault, and
cell_pair_mismatch) arrive with step 4, so neither fix has been measured on
the layout yet. The mux_rails_swapped fault guards the logic check and
covers none of the rows. Every other row waits for the step named in its
last column, and rows 11 to 15 stay open until their rules are built. The
pending rows of the parts that rows 11 to 14 bind name those rows in their
reasons.


3. Status after step 2
======================

Step 2 brings lu_rzdff_1 through layout, and ``signoff run`` passes its drc,
abutment, lvs, pex, lef, original and logic items at the three corners.
Rows 11, 14 and 18 bind the flip-flop. Its master stores D in an input stage
and closes that stage before resetting it, which is the design answer to rows
11 and 18, and its master evaluation time is measured on the schematic for
row 14. None of the three is covered yet, because the rzhold and margins
benches that hold the rows arrive with step 4. Row 19 is made worse by the
flip-flop's 58 devices, and its new estimate stands in the row.


4. Status after characterisation
================================

The first half of step 3 characterises lu_inv_1, lu_dcvsmux2_1 and lu_rzdff_1 on their
extracted netlists (specification 6), and the signoff run of commit 46178e6 passes every
liberty and arcs item of the four drawn cells at the three corners. Row 14 now has a
measured input: the flip-flop's master follows the falling clock edge by the setup and
delay tables of the Liberty, and row 11 has the flip-flop's setup and its hold bound.
Neither row is covered until the rzhold and margins benches of step 4 judge them.

Characterisation found a limit that no row names. The flip-flop's slave keeps YS low
through MHS, whose gate is Q, and it must do so before the master returns M to zero at
the clock's rise. A heavy load on Q or a slow clock edge loses that race, and Q then
never rises. A one-off sweep of the extracted flip-flop, which is not committed, lost Q
with a 40 ps clock slew from 24 fF at ss and 28 fF at tt and ff, and with 10 fF from a
clock slew of 0.7 ns at ff and 1.0 ns at tt and ss. The Liberty therefore limits Q and
Q_N to 12 fF and CLK to a 0.25 ns slew, and the block and the macro must meet both. The
sweep was made before the second pull-up fingers and was not repeated. The sweep bench
``benches/dffdrive/``, run by ``make dffdrive``, replaces it, and specification 6.1 gives
its figures: with the second pull-up fingers, Q rises into 40 fF at ss at a 0.04 ns clock
slew and is lost at ff from a clock slew of 0.7 ns with 5 fF. A slave keeper gated by an inner node rather than by Q would remove the load
from the race, and is left to a redraw of the flip-flop.


5. Status after the first block
===============================

The second half of step 3 places and routes the 4-bit adder from the first four cells
(specification 7). signoff's routed check passes its DRC and LVS on the block and finds
every drawn row cell in it, in the signoff runs of commits 46178e6 and 1cfbd79, and its
item stays pending only for the six cells that are not drawn yet. This covers row 8.
Row 7 is covered in part: the Icarus run of the block netlist compares the sums with a
behavioural adder three cycles later and fails when told one cycle more or less. The
flip-flop's width of 61 sites moved the tap spacing of specification 1.5 to 62 sites.
Row 11 stays open. The block's hold report at tt shows 0.41 ns of slack in the
``make block`` run of commit 1cfbd79, but it covers one corner without wire parasitics
and gates nothing.


6. Status of the balanced MUX
=============================

Step 4 brings the charge_mux and cellpair benches, the precharge_removed fault and a
redrawn lu_dcvsmux2_1, two sites wider (specification 4.2 to 4.4). In the signoff run of
commit 46178e6 its pairs agree within 0.25 %, mux_charge_spread reads 0.74 % to 0.76 %
at the three corners, mux_charge_spread_mc 1.12 % in the worst of 20 samples, and the
fault is caught with spreads of 18.2 % to 22.2 %. With the second pull-up fingers of
section 7 below, the signoff run of commit 1cfbd79 gives 0.24 %, 0.69 % to 0.72 %,
0.97 % and 16.9 % to 20.9 % for the same four figures. This covers row 16, and row 15
for the MUX, which the charge_mux bench drives through MUXes. The charge_dff bench
drives lu_rzdff_1 the same way, and dff_charge_spread and dff_charge_spread_mc pass. The
rzhold bench captures every bit on both of its paths with the receiving clock from
100 ps early to 100 ps late at every corner in both runs, so dff_skew_tolerance passes
at the sweep's bound and rows 11 and 18 are covered for the cells. The margins of step 4
are still to come.


7. Status of the margins
========================

Step 4 ends with the margins bench (specification 8). ``lutile margins`` runs the
extracted lu_dcvsmux2_1 and lu_rzdff_1 at each corner and prints share_droop_pct,
min_precharge_ps, min_evaluate_ps and longest_evaluate_ns, and ``signoff run`` judges the
four rows from it. min_evaluate missed its row at ss in the first runs of the bench, on
the cells of commit 46178e6, 560 ps against 500, because the outputs of both cells rose
to 90 % of VDD through one pfet finger. Those runs are not in the repository. Both cells
now pull up through two fingers (specification 8.3), the MUX two sites wider, and every
row passes at every corner in the signoff run of commit 1cfbd79. This covers rows 14 and
20.


8. Status of rows 22 to 29
==========================

Rows 22 to 29 are open. Rows 22, 25, 27 and 29 wait for lu_buf_4, the built clock tree
and the blocksta bench of step 5, and the four timing rows of the block stay in
``signoff/pending`` under their own keys until blocksta passes. Rows 23, 26 and 28 wait
for the two-bit stage bench of step 5 and then for the macro. Row 24 has the test
``nrz_swap_without_return_to_zero`` in ``tests/nrz.rs``, which is listed in
``tests/misses`` while it fails.



9. Status of the redrawn flip-flop
==================================

lu_rzdff_1 is redrawn with 40 transistors in 40 sites (specification 5). Its master
stores each rail of D in SM while CLK is high and evaluates M after the CLK fall, MHD
discharges the master's head while D is high, and its slave's keepers are gated by the
inner node ZS, which also resets M. The rows that bound the first drawing are covered
again on the new cell as follows, each by the signoff run of commit 5d59508 on the cell
without MHD and by the signoff run of commit 732e445 on the cell with it, unless named
otherwise.

- Row 11 is covered by dff_skew_tolerance: the rzhold bench captured every bit at every
  step from 100 ps early to 100 ps late on both of its paths at tt, ss and ff
  (specification 5.9). The routed block's hold report gave 0.44 ns of hold slack at tt
  in the ``make block`` run of the same commit; it gates nothing (specification 7).
- Row 14 is covered by min_precharge and min_evaluate, which the flip-flop now sets at
  every corner (min_evaluate at tt and ff equally with the MUX): at tt and ss 316.6 and
  438.5 ps of low phase and 278.5 and 461.3 ps of high phase, against 500 ps
  (specification 8.2). The tests of ``tests/margins.rs`` run the flip-flop
  again in transients of their own at its tt figures and 20 ps under them.
- Row 18 is covered by the same rzhold run, whose second path puts lu_dcvsmux2_1 between
  two flip-flops.
- Row 24 stays open. The redrawn master stores a rail whenever it rises while CLK is high,
  so a swap of D without a return to zero stores both rails, as on the first drawing.
  The test ``nrz_swap_without_return_to_zero`` in ``tests/nrz.rs`` runs the case on the
  extracted cell and stays listed in ``tests/misses``. The input rule stands in the
  datasheet, in a comment of the Liberty, and in the Liberty's ``when`` of the CLK rise
  to Q and Q_N.

The redraw also moves row 19: 21 flip-flops of 40 devices instead of 60 take 420 devices
off the macro, and the routed block's LVS matched 1300 devices, with the clock tree of
section 10 (1314 before MHD and that tree, 1776 on the first drawing). The
cell's longest_evaluate at ff is 2996 ns, in a run that holds cycles without data (row
30), and its charge spread over 20 mismatch samples is 1.99 %, against 0.63 % on the
first drawing, both within their rows.


10. Status of the timed block
=============================

lu_buf_4 is drawn (specification 3.2) and the block's clock is a balanced tree of it
behind a pair of lu_inv_1 at the port (specification 7.1). The SDC states every port
(specification 7.3), and ``lutile blocksta`` times the routed block at tt, ss and ff with
OpenRCX parasitics of the kit's rules for each corner (specification 7.4). On the block
of commit 732e445 the four block rows hold at every corner: setup slack 0.177 ns at ss,
hold slack 0.405 ns at ff, skew 15.1 ps at ss, and no pin over a slew or load limit. On
that of commit 20d5cda, before MHD, setup slack was 0.222 ns at ss and hold slack
0.146 ns at ff, with the flip-flop's opening check of commit 43915a0.

- Row 22 is covered for its four rows by ``make blocksta``, not yet by signoff: signoff
  voids the figures of a command bench that reads no cell netlist, so the four rows stay
  in ``signoff/pending`` with a reason that starts with 'tool:', and ``make blocksta``
  judges them in CI against the locked limits. The Icarus runs with the SDF delays of ss
  and ff add the sine and the PRBS with the block's latency (specification 7.5).
- Row 27 is covered in the same way for slew and skew at ss. OpenROAD repairs the clock
  nets with the ss Liberty loaded beside the typical one, and inserted nothing; judged at
  ss after routing, the tree's skew is 15.1 ps and no clock pin passes a limit.
- Row 29: the block's timing rows now pass, and stay pending only for the tool's reason.
- Row 25 waits for the delayed carry clock (step 5).

Two findings came out of the timed block. The flip-flop's hold search stopped at -0.3 ns,
and OpenSTA reported -0.21 ns of hold slack at ss against a limit of the search rather
than of the circuit; the search now runs to -1.0 ns (specification 6.4). And the Liberty
holds no check of a data rail's rise against the clock's rise, so OpenSTA passed an SDC
whose inputs rose before the input registers' clock, while the Icarus run with SDF
delays lost the sums at ff (specification 7.3). The SDC now states the inputs behind a
tree like the block's, and the flip-flop's Liberty holds an opening check of that rise
(``hold_rising``, specification 6.4), with which OpenSTA reports -0.198 ns of hold slack
at ff on the first SDC.
