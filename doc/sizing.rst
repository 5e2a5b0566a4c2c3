.. ----------------------------------------------------------------------
.. sizing.rst    Schematic sizing of the library's cells
.. ----------------------------------------------------------------------

==================================================================
Schematic sizing of lu_dcvsmux2_1, lu_inv_1 and lu_rzdff_1
==================================================================

lu_dcvsmux2_1 is the precharged DCVS multiplexer of architecture section 3.1. While
CLK = 0 the dynamic nodes D and D_N and the intermediate nodes C1 to C4 are precharged
to VPWR. While CLK = 1 four clocked feet enable the data pairs, each data device
discharges its own intermediate node, and the select pair connects the selected one to
D or D_N. X is driven from D_N and X_N from D, so both outputs are 0 during precharge.
Cross-coupled pfets hold the dynamic node that stays high. lu_inv_1 is a static
inverter.

The sizes were first chosen on the schematic. The cell was then drawn with three
changes, made for reasons of the layout and of the pair rule (section 4), and a second
pull-up finger was later added to each output inverter (section 4.5). The benches hold
the drawn circuit of ``cells/lu_dcvsmux2_1.toml`` and ``cells/lu_inv_1.toml``. The
models are sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 from the combined sky130
model library. Every source and drain carries an estimated contacted diffusion 0.29 um
long, and no wiring capacitance is included. The figures below are therefore schematic
figures, and they will move once the extracted netlist replaces the schematic.
``benches/sizing/run.sh`` also runs ``benches/sizing/dff_sizing.sp`` on lu_rzdff_1,
whose sizing is given in section 5.


1. Devices
==========

1.1 lu_dcvsmux2_1
-----------------

The devices of lu_dcvsmux2_1 are given in the following table, as drawn. Every device
is one finger, W and L are in um, nfet bodies connect to VNB and pfet bodies to VPB. The
instances in ``benches/sizing/mux_sizing.sp`` carry an X prefix (XPD for PD) and
otherwise use the device and node names of the cell source.

=====  =======================  ====  ====  ===============================================
name   model                    W     L     role
=====  =======================  ====  ====  ===============================================
PD     sky130_fd_pr__pfet_01v8  0.61  0.15  precharge of D, gate CLK
PDN    sky130_fd_pr__pfet_01v8  0.61  0.15  precharge of D_N, gate CLK
PC1    sky130_fd_pr__pfet_01v8  0.42  0.15  precharge of C1, gate CLK
PC2    sky130_fd_pr__pfet_01v8  0.42  0.15  precharge of C2, gate CLK
PC3    sky130_fd_pr__pfet_01v8  0.42  0.15  precharge of C3, gate CLK
PC4    sky130_fd_pr__pfet_01v8  0.42  0.15  precharge of C4, gate CLK
PK     sky130_fd_pr__pfet_01v8  0.55  0.18  keeper, VPWR to D, gate D_N
PKN    sky130_fd_pr__pfet_01v8  0.55  0.18  keeper, VPWR to D_N, gate D
MFA    sky130_fd_pr__nfet_01v8  0.55  0.15  clocked foot, VGND to FA
MFB    sky130_fd_pr__nfet_01v8  0.55  0.15  clocked foot, VGND to FB
MFC    sky130_fd_pr__nfet_01v8  0.55  0.15  clocked foot, VGND to FC
MFD    sky130_fd_pr__nfet_01v8  0.55  0.15  clocked foot, VGND to FD
MA0N   sky130_fd_pr__nfet_01v8  0.55  0.18  data, FA to C4, gate A0_N
MA1N   sky130_fd_pr__nfet_01v8  0.55  0.18  data, FB to C2, gate A1_N
MA1    sky130_fd_pr__nfet_01v8  0.55  0.18  data, FC to C1, gate A1
MA0    sky130_fd_pr__nfet_01v8  0.55  0.18  data, FD to C3, gate A0
MSN0   sky130_fd_pr__nfet_01v8  0.55  0.18  select, C4 to D, gate S_N
MS0    sky130_fd_pr__nfet_01v8  0.55  0.18  select, C2 to D, gate S
MS1    sky130_fd_pr__nfet_01v8  0.55  0.18  select, C1 to D_N, gate S
MSN1   sky130_fd_pr__nfet_01v8  0.55  0.18  select, C3 to D_N, gate S_N
MX     sky130_fd_pr__nfet_01v8  0.55  0.18  output pull-down of X, gate D_N
PX     sky130_fd_pr__pfet_01v8  0.61  0.18  output pull-up of X, gate D_N
PX2    sky130_fd_pr__pfet_01v8  0.61  0.18  second output pull-up of X, gate D_N
MXN    sky130_fd_pr__nfet_01v8  0.55  0.18  output pull-down of X_N, gate D
PXN    sky130_fd_pr__pfet_01v8  0.61  0.18  output pull-up of X_N, gate D
PXN2   sky130_fd_pr__pfet_01v8  0.61  0.18  second output pull-up of X_N, gate D
=====  =======================  ====  ====  ===============================================

1.2 lu_inv_1
------------

The devices of lu_inv_1 are given in the following table, in the same units.

=====  =======================  ====  ====  ===============================================
name   model                    W     L     role
=====  =======================  ====  ====  ===============================================
MN     sky130_fd_pr__nfet_01v8  0.42  0.15  pull-down of Y, gate A
MP     sky130_fd_pr__pfet_01v8  0.61  0.15  pull-up of Y, gate A
=====  =======================  ====  ====  ===============================================


2. Conditions
=============

The bench conditions are given in the following table. Delays are taken between 50 %
points, and precharge times from the 50 % point of the CLK fall to 95 % of VDD.

=====================  ===============================================================
item                   value
=====================  ===============================================================
corners                tt 1.80 V 25 C, ss 1.60 V 100 C, ff 1.95 V 100 C
clock                  250 MHz, 2 ns high, 2 ns low, 50 ps edges
MUX inputs             ideal dual-rail return-to-zero sources with 50 ps edges
inputs ready           select and data rise 200 ps before the CLK rise
late select            data ready, select rises 200 ps after the CLK rise
late data              select ready, data rise 200 ps after the CLK rise
charge runs            select and data rise 100 ps after the CLK rise
input return to zero   100 ps after the CLK fall unless stated
MUX loads              3 fF on X and on X_N, 2 to 10 fF for the delay sweep
inverter input         ideal ramp with 50 ps edges, 5 fF on Y
simulator              ngspice 45 with ngbehavior=hsa and ng_nomodcheck, one thread
=====================  ===============================================================

Every delay run starts with one settling cycle and then applies the eight input vectors
(S, A1, A0) = 0 to 7 once. The charge runs continue with a de Bruijn sequence of the
vectors, so that each of the 64 transitions between vectors occurs once. The charge of
a cycle is the integral of the current of the ideal VPWR source from one CLK rise to
the next. It is counted over the 64 cycles of the sequence, after ten settling cycles.

The MUX deck gives W and L as parameters, while the flip-flop deck and the extracted
netlists give them as numbers. Under ngbehavior=hsa a device with W = 0.55 um or
L = 0.18 um, both on model bin edges, takes a different bin when its size is written as
a number than when it comes from a parameter. The two bins give the same currents at tt
and different ones at ss and ff. A copy of the MUX deck with every W and L written as a
number was run at ss and ff in ``build/sizing/bins/``. It moved no delay or precharge
time by more than 3.5 %, no droop by more than 3.1 % and no mean charge by more than
0.6 %, and it gave a spread over all 64 cycles of 0.041 % instead of 0.023 % at ss and
0.016 % instead of 0.025 % at ff.


3. Measured figures
===================

The figures in this section come from one run of ``bash benches/sizing/run.sh`` on the
decks as they now stand, with PX2 and PXN2 in the MUX deck. It ran
``benches/sizing/mux_sizing.sp`` and ``benches/sizing/inv_sizing.sp`` at tt (1.80 V,
25 C), ss (1.60 V, 100 C) and ff (1.95 V, 100 C), each corner in ``build/sizing/CORNER/``.
Every figure is the worst over the eight input vectors unless stated. Times are in ps.

3.1 Evaluate and return to zero
-------------------------------

The evaluate delay from the CLK rise to the rising output, with the inputs ready, and the
return-to-zero delay from the CLK fall to the falling output are given in the following
table for each load.

=========  ========  ========  ========  =======  =======  =======
load (fF)  eval tt   eval ss   eval ff   rtz tt   rtz ss   rtz ff
=========  ========  ========  ========  =======  =======  =======
2          135       220       105       102      152      74
3          143       233       111       109      162      79
4          151       244       117       114      170      84
6          165       264       128       125      186      93
8          179       283       138       135      201      101
10         191       301       147       144      215      109
=========  ========  ========  ========  =======  =======  =======

3.2 Data arrival
----------------

The data-arrival delay, from the 50 % point of the last input to rise to the rising
output, is given in the following table.

==============================================  ====  ====  ====
case                                            tt    ss    ff
==============================================  ====  ====  ====
late select, 3 fF                               120   191   92
late select, 10 fF                              168   259   128
late data, 3 fF                                 139   226   108
late data, 10 fF                                187   294   144
select and data 100 ps after CLK, 3 fF          143   233   112
==============================================  ====  ====  ====

3.3 Precharge
-------------

The time for each node to return to 95 % of VDD after the CLK fall is given in the
following table. D and D_N are the last nodes to recover at every corner. Until the data
input falls, 100 ps after the CLK fall in this bench, the high data device joins each
intermediate node to its foot node, which the precharge device then charges as well. At
tt and ss this sets the precharge time of C1 to C4.

==========  ====  ====  ====
node        tt    ss    ff
==========  ====  ====  ====
D           154   221   124
D_N         154   221   124
C1          126   141   73
C2          126   141   73
C3          126   141   73
C4          126   141   73
==========  ====  ====  ====

3.4 Supply charge
-----------------

The mean VPWR charge per cycle of each input vector, with 3 fF on each output, and the
spread of the charge are given in the following table. Charge is in fC and the spread is
(max - min) / mean in percent.

=============================================  =========  =========  =========
vector (S A1 A0)                               tt         ss         ff
=============================================  =========  =========  =========
0 (0 0 0)                                      27.0398    24.6077    30.0038
1 (0 0 1)                                      27.0402    24.6080    30.0059
2 (0 1 0)                                      27.0400    24.6079    30.0059
3 (0 1 1)                                      27.0398    24.6078    30.0039
4 (1 0 0)                                      27.0397    24.6077    30.0039
5 (1 0 1)                                      27.0401    24.6079    30.0060
6 (1 1 0)                                      27.0401    24.6079    30.0060
7 (1 1 1)                                      27.0397    24.6077    30.0039
mean of all cycles                             27.0399    24.6078    30.0049
lowest cycle                                   27.0383    24.6050    30.0010
highest cycle                                  27.0418    24.6106    30.0086
spread over all 64 cycles (%)                  0.013      0.023      0.025
spread of the vector means (%)                 0.002      0.001      0.008
mean, inputs fall with the CLK fall            23.8878    22.1328    26.6280
mean, inputs fall 200 ps after the CLK fall    27.2819    25.0554    30.1711
=============================================  =========  =========  =========

The last two rows show that the charge per cycle depends on how long the inputs stay
high after the CLK fall. During that time the high data device joins its foot node,
which is not precharged, to the intermediate node, and the foot node is charged from
VPWR. The dependence is the same for every vector, so it does not enter the spread of
one cell. In a chain it will, if the two rails of a pair return to zero at different
times.

3.5 Droop and hold
------------------

The droop is how far the dynamic node that stays high falls below VDD during the
evaluate phase, in percent of VDD. It is taken for each vector as the worst over every
run and load, and the eight vectors differ by less than 0.01 % of VDD. The hold runs
keep CLK high after one rising edge. The figures are given in the following table.

======================================================================  ========  ========  ========
figure                                                                  tt        ss        ff
======================================================================  ========  ========  ========
droop, worst vector (%)                                                 1.03      0.87      1.29
droop, best vector (%)                                                  1.03      0.87      1.28
all inputs 0, lowest level of floating D in 1 ms (% of VDD)             97.22     99.89     99.99
all inputs 0, D reaches VDD/2 within 1 ms                               no        no        no
legal vector held 1000 ns, lowest level of the held node (% of VDD)     100.00    100.00    100.00
legal vector held 1000 ns, highest level of the low output (% of VDD)   < 0.001   < 0.001   < 0.001
false evaluations in 1000 ns, all eight vectors                         0         0         0
======================================================================  ========  ========  ========

With all inputs 0 and CLK high, D settles above 97 % of VDD instead of leaking to VDD/2,
so no hold time can be given. Each floating dynamic node leaks to VGND only through
stacks of two off nfets, a select device above a data device, while its precharge pfet
and its keeper leak to VPWR. The intermediate node of each stack has its own precharge
pfet leaking to VPWR as well. The leakage to VGND therefore stays below the leakage to
VPWR at every corner, and D settles where the two balance.

3.6 lu_inv_1
------------

The delays and 20 % to 80 % transition times of lu_inv_1 with 5 fF on Y are given in the
following table. The skew is (tplh - tphl) divided by their mean, in percent.

=======================  ======  ======  ======
figure                   tt      ss      ff
=======================  ======  ======  ======
tphl, A rise to Y fall   44.6    68.9    36.5
tplh, A fall to Y rise   67.6    88.7    48.2
tf                       38.4    65.4    32.8
tr                       75.4    101.8   55.2
skew (%)                 41.1    25.2    27.7
=======================  ======  ======  ======


4. Reasons for the sizes
========================

4.1 Pair devices
----------------

A pair device is one whose gate is a rail of a true/complement pair (A0 and A0_N, A1
and A1_N, S and S_N, D and D_N). Architecture section 3.1 asks for W of at least 0.55 um
and L of at least 0.18 um on every pair device, to limit mismatch. The data and select
devices sit at W = 0.55 um, the widest nfet finger, and L = 0.18 um. MX and MXN are
gated by D_N and D, and PK and PKN by D and D_N, so both pairs are drawn at
W = 0.55 um and L = 0.18 um as well. PX, PX2, PXN and PXN2 are wider for the reason of
section 4.5.

4.2 Alternatives
----------------

The following table compares the drawn sizes with alternatives that each change one
group of devices, at tt and ss. The drawn row comes from the run of section 3. The
one-finger row is the drawn circuit without PX2 and PXN2. It was run from the deck as
it stood before those devices were added, with the settings of section 5, in
``build/sizing/before/``, and gave the figures of the earlier run of that deck. Every
row below it was run on that one-finger deck, changed only in the devices named, each
at tt and ss in its own folder under ``build/sizing/alternatives/``. Those rows date
from before PX2 and PXN2 were added and were not run again, so each differs from the
one-finger row, not from the drawn row, in the devices named. ``run.sh`` does not run
them. Delays are in ps with the inputs ready, the droop is the worst over every run, and
the charge is the mean per cycle at 3 fF.

=================================  =========  ==========  =========  =========  ======  ===========  ==========
sizes                              eval 3 fF  eval 10 fF  rtz 10 fF  precharge  droop   charge (fC)  spread (%)
                                                                     of D
                                   ss         ss          ss         ss         tt (%)  tt           ss
=================================  =========  ==========  =========  =========  ======  ===========  ==========
drawn                              233        301         215        221        1.03    27.04        0.023
one pull-up finger                 254        369         194        183        1.22    24.79        0.026
earlier schematic sizes            246        360         213        136        0.41    24.20        0.026
feet L = 0.18                      261        377         195        184        1.21    24.89        0.030
feet W = 0.42                      276        394         194        181        1.18    24.49        0.024
PD and PDN, two 0.42 um fingers    261        376         177        153        0.79    25.21        0.025
PD and PDN W = 0.42                248        363         233        255        1.81    24.47        0.026
MX and MXN W = 0.42                245        360         235        168        1.31    24.19        0.026
PX and PXN, one 0.42 um finger     277        434         188        174        1.30    24.08        0.027
keepers W = 0.42                   247        362         190        175        0.70    24.38        0.025
keepers W = 0.61                   256        372         196        189        1.44    24.97        0.026
keepers L = 0.30                   261        378         200        197        2.50    25.35        0.026
keepers L = 0.50                   270        389         209        212        4.92    26.16        0.024
=================================  =========  ==========  =========  =========  ======  ===========  ==========

The earlier schematic sizes are two 0.42 um precharge fingers on each of D and D_N,
0.42 um for MX, MXN, PK and PKN, and one pull-up finger. That row gives exactly the
figures of the schematic pass before layout, so the one-finger deck differs from the
earlier one only in the three changes. The spread stays at or below 0.030 % for every
row, so it does not decide between them. Every evaluated node discharges fully long
before CLK falls, and the charge per cycle is then set by which nodes discharge, not by
how fast they do.

4.3 Precharge pfets
-------------------

D and D_N each have one precharge pfet, PD and PDN, at W = 0.61 um and L = 0.15 um. PD
shares its gate column with the outer clocked foot MFA and its diffusion with the output
pull-up PXN, which is 0.61 um wide. It is drawn at the same width to avoid a step in the
diffusion height next to that gate, and PDN is its mirror image. On the one-finger deck
of section 4.2, against two 0.42 um fingers, this lengthens the precharge of D at ss
from 153 ps to 183 ps and the return to zero at ss and 10 fF from 177 ps to 194 ps. The
lower capacitance on D and D_N shortens the evaluate delay at ss and 3 fF by 7 ps and
saves 0.4 fC per cycle at tt. A single 0.42 um pfet would take 255 ps at ss. As drawn,
with PX2 and PXN2 also on D and D_N, the precharge of D takes 221 ps at ss, well inside
the 2 ns low phase.

PC1 to PC4 are drawn at W = 0.42 um. Each intermediate node carries only a data device,
a select device and its own precharge pfet, and reaches 95 % of VDD at ss in 141 ps,
before D and D_N do. Every precharge pfet has L = 0.15 um, the shortest length, which
gives the fastest precharge and the smallest load on CLK.

4.4 Clocked feet
----------------

The feet are drawn at the widest nfet finger, 0.55 um, and the shortest length, 0.15 um.
On the one-finger deck a 0.42 um foot costs 23 ps at ss and 3 fF, and a length of
0.18 um costs 8 ps at ss and 10 fF. The feet are not pair devices, and a mismatch
between them moves the evaluate delay of one rail but not the charge, so they keep the
shortest length.

4.5 Output inverters
--------------------

X and X_N rise on the evaluate edge, which lies on the critical path of the high phase
(architecture section 4), so each output pull-up is two fingers of the widest pfet,
0.61 um, PX with PX2 and PXN with PXN2. The schematic pass had one finger. The margins
bench found it too weak for min_evaluate at ss on the extracted cell, and the second
finger was added, as the flip-flop's POS and POSN have POS2 and POS2N (specification
8.3). On the one-finger deck a single 0.42 um finger made the evaluate delay at ss and
10 fF 434 ps instead of 369 ps.

Against one finger (section 4.2), the second finger shortens the evaluate delay at ss
from 254 ps to 233 ps at 3 fF and from 369 ps to 301 ps at 10 fF. It adds gate
capacitance to D and D_N and raises the switching point of the inverters, so the
precharge of D at ss grows from 183 ps to 221 ps and the return to zero at ss and 10 fF
from 194 ps to 215 ps. With the added drain capacitance on X and X_N, the charge per
cycle at tt grows from 24.79 fC to 27.04 fC.

MX and MXN only return the outputs to zero during the 2 ns low phase. They are pair
devices and are drawn at W = 0.55 um and L = 0.18 um (section 4.1). MX and MXN also
share their VGND contact with a 0.55 um foot, so the n diffusion keeps one height
there. On the one-finger deck, against 0.42 um, the return to zero at ss and 10 fF
gains 40 ps, while the evaluate delay at ss grows by 8 to 9 ps and the charge per cycle
at tt by 0.6 fC, because the wider devices load D and D_N and lower the switching point
of the inverters.

4.6 Keepers
-----------

The keepers are drawn at W = 0.55 um and L = 0.18 um, the smallest size allowed for a
pair device. The keeper of the falling node is gated by the other dynamic node, which is
still high, so it is off while its node discharges and never fights the evaluation.
Weakening it with a longer channel therefore gains no speed. A longer or wider keeper
adds capacitance to D and D_N, which slows the evaluation, raises the charge per cycle
and raises the droop. On the one-finger deck, against 0.42 um, the drawn keepers cost
6 ps at ss and 3 fF and 0.4 fC per cycle at tt, and raise the droop at tt from 0.70 % to
1.22 %. They hold the high node above 99.99 % of VDD for 1000 ns at ff and 100 C
(section 3.5).

At the CLK rise both dynamic nodes are lifted above VDD through the gate-drain overlap
of their precharge pfets. When one node falls, its fall couples into the held node
through the keepers, and the keeper of the held node turns on and returns it to VDD.
The droop figure is the dip below VDD that remains. The single 0.61 um precharge pfet
has less overlap than two 0.42 um fingers, and the wider keepers add capacitance to D
and D_N, so the drawn cell starts from a lower lift. On the one-finger deck its droop at
tt was about three times the 0.41 % of the earlier schematic sizes. The gates of PX2
and PXN2 add capacitance to D and D_N, which lowers both the lift and the dip coupled
through the keepers, and the droop at tt falls from 1.22 % with one pull-up finger to
1.03 % as drawn.

A copy of the bench cut down to the inputs-ready run at tt and 3 fF, which also records
the peak of the held node, gives the lifts in the following table, in percent of VDD.
Each size set was run on the deck as it now stands and on the deck before PX2 and PXN2.
The earlier schematic sizes have one pull-up finger in both. These runs are kept in
``build/sizing/droop_check/``.

=================================  ========  ===================
sizes                              deck now  before PX2 and PXN2
=================================  ========  ===================
drawn                              6.7       7.4
PD and PDN, two 0.42 um fingers    8.0       8.8
keepers W = 0.42                   7.0       7.8
earlier schematic sizes            9.6       9.6
=================================  ========  ===================

4.7 Mismatch of the pair devices
--------------------------------

The effect of mismatch on the supply charge was sampled at tt with the tt_mm section of
the model library. Each sample is a copy of ``benches/sizing/mux_sizing.sp`` cut down to
the charge_3f run, with ``.options seed=N`` for N = 1 to 20 added to the deck, and runs
in its own folder under ``build/sizing/mismatch/``. ``run.sh`` does not run them. The
seed must be set in the deck, because ``set rndseed`` in ``.spiceinit`` does not reach
the agauss draws of the models, and a deck seeded that way gave a different sample on
every run. Decks that differ only in W or L take the same draws for a given seed, so
their samples can be compared one by one.

The spread over all 64 cycles of each set of 20 samples is given in the following
table, in percent of the mean charge per cycle. The drawn row was run on the deck as it
now stands. Every other row was run on the deck before PX2 and PXN2 were added, each
differing from the one-finger row in the devices named, and was not run again. The
earlier schematic sizes have one pull-up finger.

=================================  ======  ======  =======
sizes                              lowest  median  highest
=================================  ======  ======  =======
drawn                              0.26    0.59    0.92
one pull-up finger                 0.28    0.58    1.06
MX and MXN W = 0.42                0.28    0.59    1.09
keepers W = 0.42                   0.29    0.59    1.08
PD and PDN, two 0.42 um fingers    0.14    0.39    0.92
earlier schematic sizes            0.12    0.39    0.96
=================================  ======  ======  =======

PX2 and PXN2 add devices, so the drawn deck now takes other draws than the one-finger
deck, and its samples cannot be paired with those of the other rows. Its median lies
within 0.01 % of the one-finger median. On the one-finger deck and with the same draws,
the 0.55 um output pull-downs gave a lower spread than 0.42 um ones in 19 of the 20
samples, and the 0.55 um keepers in all 20, each by at most 0.03 % of the charge. Two
precharge fingers add devices as well, so those decks take other draws and their
samples cannot be paired with the one-finger ones. Their median is lower, but a
difference of that size lies within the scatter of 20 unpaired samples, where a
permutation test on the means gives p = 0.06. More samples are needed to tell whether
the single precharge pfet raises the spread.

4.8 lu_inv_1
------------

A balanced inverter cannot be drawn within the limits. The pfet is capped at 0.61 um,
the nfet_01v8 model covers no width below 0.42 um, and L is fixed at 0.15 um. The
narrowest nfet gives the best balance, with tplh 23 ps above tphl at tt and 5 fF, and
MN is drawn at 0.42 um. The bench keeps two wider nfets beside the drawn one for
comparison. The following table gives their figures at tt.

==========  ======  ======  ========
MN W (um)   tphl    tplh    skew (%)
==========  ======  ======  ========
0.42        44.6    67.6    41.1
0.50        39.8    68.6    53.2
0.55        37.7    69.2    59.0
==========  ======  ======  ========


5. lu_rzdff_1
=============

lu_rzdff_1 holds two return-to-zero latches on CLK (specification section 5). The
master stores D in SM while CLK = 1 and evaluates M from its clocked head HM once CLK
falls, and MHD discharges HM while D is high. The slave evaluates YS from M when CLK
rises. Its inner inverter ZS holds YS low, turns the keeper PKS off and resets M through
MRM and MRX. The circuit was sized on the
schematic in the scripts of ``study/rzdff/`` and then in ``benches/sizing/dff_sizing.sp``,
whose subcircuit ``run.sh`` compares with ``cells/lu_rzdff_1.toml``.

5.1 Bench
---------

The deck runs the drawn circuit at 250 MHz with 50 ps clock edges. Each data rail rises
150 ps after the CLK rise and falls 70 ps after the CLK fall, as a chain delivers it, and
Q and Q_N carry 5 fF each. Cycles 1 to 16 hold every transition of D at least twice, and
the charge is taken over cycles 3 to 16. A second run stops the clock for 1000 ns in each
phase. The two margins are measured after the clock edges. The capture margin runs from
YS below 10 % of VDD to the data rail's M below 50 % after the CLK rise, and the master
margin from M above 50 % to SM above 50 % after the CLK fall.

5.2 Figures
-----------

The figures of ``run.sh`` on the deck as committed are given below, times in ps, charge in
fC and levels in % of VDD. Halving the deck's maximum step (5 ps to 2.5 ps, and 10 ns to
5 ns in the stopped-clock run) moved no figure by more than 0.3 % of itself (M_N's level
at ss and ff).

============================================================  ======  ======  ======
figure                                                        tt      ss      ff
============================================================  ======  ======  ======
wrong bits                                                    0       0       0
CLK rise to Q or Q_N rise                                     134     205     103
CLK fall to Q or Q_N return to zero                           162     232     120
capture margin                                                91      120     51
master margin                                                 88      141     59
highest level of the low output in a high phase               0.09    0.13    0.09
charge per cycle from VPWR                                    67.4    61.9    78.5
spread of the charge per cycle, cycles 3 to 16 (%)            0.68    1.31    0.87
CLK high for 1000 ns: YS (captured), highest level            0.00    0.00    0.00
CLK high for 1000 ns: YS_N (not captured), lowest level       100     100     100
CLK high for 1000 ns: SM_N (no data), lowest level            108     101     95
CLK low for 1000 ns: M (data), lowest level                   100     100     100
CLK low for 1000 ns: M_N (no data), highest level             -3.8    -1.3    28.8
============================================================  ======  ======  ======

SM_N stays above VDD at tt and ss because MB's rise lifts the floating SM_N through
PRM's channel at the end of the cycle that reset it. The rail without data, M_N, drifts
up to 28.8 % of VDD at ff when the clock stops low for 1000 ns, through the off keeper
PKMN, since nothing holds it low while CLK = 0. The specification holds the clock in the
high phase only (longest_evaluate), and no figure judges what a stop in the low phase does
to the next capture.

5.3 Reasons for the sizes
-------------------------

- **Joined feet.** MFS and MFSN drive one node FS. Exactly one rail evaluates in a cycle,
  so that rail discharges YS through both feet, and FS is charged once per cycle whatever
  the data. On the schematic at ss this took Q to 90 % of VDD from 335 to 295 ps after the
  clock's rise and the shortest high phase from 0.40 to 0.35 ns (``study/rzdff/tim2.py``
  and ``sp.py``).
- **PRM at 0.42 by 0.15 um.** When ZS resets M, MB rises while PRM is still on and SM and
  HM float, and PRM's channel charge lifted them to 2.45 and 2.39 V at ff. The next cycle
  either discharged the lifted SM or returned HM's excess through PFM, depending on the
  data, and the charge spread read 1.92 % at ff with PRM at 0.61 by 0.18 um. The narrow,
  short PRM brought it to 1.1 % at ff on the study's bench.
- **PKS at 0.61 by 0.50 um.** PKS fights the discharge of YS until ZS rises, so it is
  long. The study preferred 0.42 um, which cannot be drawn beside PPS's 0.61 um contact
  (section 4 of the specification), and 0.61 um gave the same shortest high phase.
- **MRM and MRX at L = 0.15 um.** They stand at the centre of the layout, where the
  drawn width leaves no room for 0.18 um. Their length shortens the reset of M only.
- **POS2.** Without the second pull-up finger on Q, 0.5 ns of clock slew with 60 fF lost
  bits at tt and ss on the schematic (``sweep2.py``).
- **MRX.** Without it the rail without data floats low in the high phase, the charge
  spread read 10.5 to 10.9 % and a 1000 ns high phase at ff lost bits (``longhigh.py``).
- **MHD at 0.55 by 0.20 um.** It holds HM at 0 V while D is high, so that after a cycle
  without data M cannot follow HM's charge and PFM's leakage up (specification 5.2). A
  stronger MHD fights PKM harder when D rises again on the rail whose M waits for the
  slave. Added with no parasitics of their own to the extracted netlist of the cell
  without MHD, 0.42 by 1.0 um gave 408 ps of shortest low phase at ss in the margins
  bench and 0.42 by 0.15 um 439 ps, and both held the rail for 2996 ns at ff. The drawn
  0.55 by 0.20 um fits beside MIM without a step in the height of their shared VGND
  contact's diffusion, and gives 438.5 ps (specification 8.2).

6. Running the benches
======================

``benches/sizing/run.sh`` first compares each deck with its cell source. Every device of
the cell must appear in the subcircuit of the deck as X followed by its name, with the
same terminals, model, W and L, and the subcircuit may hold no other device. The script
then copies the three decks into ``build/sizing/tt``, ``ss`` and ``ff``, rewrites the
``.lib`` section and the ``vdd`` and ``tempc`` parameters of each copy for its corner,
and writes a ``.spiceinit`` with the kit's settings ``set ngbehavior=hsa`` and
``set ng_nomodcheck`` and one ngspice thread. It also sets OMP_NUM_THREADS=1, runs at
most two ngspice processes at a time and prints every figure per corner. It exits
non-zero if a deck differs from its cell source, if an ngspice run fails, if a log
reports an error or a failed measurement, or if a figure is missing. Two runs on the
decks as they now stand took 7 and 5 minutes with two processes and printed the same
figures.

A deck can also be run by hand from a folder with such a ``.spiceinit``. The corner is
selected on its ``.lib`` line and the ``.param vdd tempc`` line below it.
