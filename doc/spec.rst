.. ----------------------------------------------------------------------
.. spec.rst    Row template and cells of the lutile library
.. ----------------------------------------------------------------------

=====================
lutile specification
=====================

lutile is a library of precharged DCVS cells for SKY130. Every row cell is drawn on one
template by ``lutile cell`` from its source under ``cells/``, and every number of the
template below is set in ``src/template.rs``. The template was proved by the drc and
abutment checks of ``signoff run signoff/lutile.toml``, which placed lu_inv_1, lu_tap_1,
lu_dcvsmux2_1 and lu_rzdff_1 between taps and side by side in every pair and flip, in
rows that share rails, and found no violation in the kit's KLayout deck or in Magic's
full rules. These checks passed on the present cells in the signoff run of
commit 1cfbd79 and in CI at commits 1cfbd79, dfcd041 and 1833a30.

Each measured figure below names the run that made it, or says that its run is not
committed. The signoff run of a commit is one ``signoff run signoff/lutile.toml`` on the
tree of that commit. Its benches run at the corners tt, ss and ff on the netlists that
``signoff extract`` writes from the drawn cells of the same tree.


1. Row template
===============

1.1 Site and rails
------------------

The site and the rails are given in the following table. Coordinates are in um from the
cell's lower left corner.

=========================  =====================================================
item                       value
=========================  =====================================================
row height                 2.38 (7 met1 pitches of 0.34)
site                       lu_site, 0.46 x 2.38, CLASS CORE, SYMMETRY Y
cell width                 a whole number of sites
VGND rail                  met1, y = -0.24 to 0.24, over the whole width
VPWR rail                  met1, y = 2.14 to 2.62, over the whole width
li1 rails                  y = -0.085 to 0.085 and 2.295 to 2.465
rail contacts              mcon at x = 0.23 + 0.46 i on both rails
cell marker                areaid.standardc (81/4) and prBoundary (235/4)
=========================  =====================================================

1.2 Wells, implants and diffusion
---------------------------------

Logic cells hold no body tie. lu_tap_1 ties the nwell to VPWR and the substrate to VGND.
The edges are given in the following table.

=========================  =====================================================
item                       value
=========================  =====================================================
nwell                      y = 1.255 to 2.57, 0.19 past both sides
nsdm, logic cells          y = -0.19 to 0.965, over the whole width
psdm, logic cells          y = 1.31 to 2.57, over the whole width
nsdm, lu_tap_1             y = -0.19 to 0.19 and 1.345 to 2.19
psdm, lu_tap_1             y = 0.19 to 0.93 and 2.19 to 2.57
nfet diffusion             from y = 0.265 upward, W at most 0.575 per finger
pfet diffusion             from y = 2.05 downward, W at most 0.615 per finger
diffusion to cell side     at least 0.135
=========================  =====================================================

The nsdm and psdm bands of a logic cell end 0.345 apart, and lu_tap_1 keeps strips of
the logic cells' implants along its top and bottom edges. An implant of a tap cell then
meets an implant of the same kind in its neighbour 0.38 um away at the corner, and never
at a point, which the abutment check refused in a first template with both bands at
y = 1.255.

1.3 Gate contacts
-----------------

Every poly contact sits in one row between the diffusions, with its licon at
y = 1.03 to 1.20 and an npc band at y = 0.93 to 1.30 across the whole cell. The row fixes
the largest widths of section 1.2, because licon on poly must keep 0.19 um from
n diffusion and 0.235 um from p diffusion. Its poly pads are 0.27 um wide, so contacts
in neighbouring gate columns must be at least 0.48 um apart. A gate whose column has no
room for a contact is joined to a contacted gate of its own net by poly. Poly over the
pfet diffusion, at y = 2.125 to 2.275, joins the clocked precharge gates of a DCVS cell.
It keeps 0.105 um from the cell's top edge, so the same strap in a flipped row above is
0.21 um away.

1.4 Pins and tracks
-------------------

Signal pins are drawn on li1. Each reaches at least two access points of the grid
x = 0.23 + 0.46 i, y = 0.17 + 0.34 j, on the five free met1 tracks y = 0.51, 0.85, 1.19,
1.53 and 1.87, with the free tracks given below. An input whose pin is joined inside the
cell by a met1 strap also reaches the grid through that strap, which is part of the pin.

1.5 Taps
--------

Tap columns stand at most 28.52 um (62 sites) apart in a row, so that 61 sites lie between
two taps, and every cell lies within 14.26 um of a tap column in its own row, row ends
included. The first drawing of lu_rzdff_1 was 61 sites wide and fitted between two taps
only at this spacing, with its middle diffusion about 14.3 um from the nearest tap
contact, inside the 15 um reach of the kit's latch-up rules (LU.2 and LU.3). The redrawn
flip-flop is 40 sites wide. lu_tap_1 is one site wide. The plan's first value, 60 sites,
was set before the flip-flop was drawn.


2. Cells
========

The cells drawn so far are listed in the following table. Areas are the figures
``CELL.area_um2`` of the signoff runs of commit 5d59508 and, for lu_buf_4, of commit
f03fc83.

===============  =====  ==========  =============================================
cell             sites  area um2    function
===============  =====  ==========  =============================================
lu_buf_4         11     12.043      Y = A, drive 4
lu_dcvsmux2_1    29     31.749      X = S ? A1 : A0 while CLK = 1, X_N its complement
lu_inv_1         3      3.2844      Y = !A
lu_rzdff_1       40     43.792      D captured at the CLK fall, Q = CLK & D, Q_N likewise
lu_tap_1         1      1.0948      nwell and substrate ties
===============  =====  ==========  =============================================

Each output's function is written in a cell source as Liberty writes it, and the same
text goes into the Liberty and Verilog views. Liberty binds ^ before &, while the tool's
own reader binds & first, so a source whose function has ^ beside & or | in one group
without parentheses is refused when it is read.


3. lu_inv_1 and lu_buf_4
========================

3.1 lu_inv_1
------------

lu_inv_1 is a static inverter of one nfet_01v8 and one pfet_01v8 on a shared gate
column, with the input contact between the diffusions and the output on li1 over both
drains.

3.2 lu_buf_4
------------

lu_buf_4 is a static buffer of drive 4 for the block's clock tree: a first inverter of
two fingers drives the inner node X, and a second of four fingers drives Y. Every finger
takes the widest diffusion of the row template, nfet_01v8 0.55 um and pfet_01v8 0.61 um,
at L = 0.15 um. The cell is 11 sites (5.06 um) wide, 12.04 um2, with 12 transistors.

One n strip and one p strip of thirteen columns at 0.34 um share every gate column: the
first stage's two fingers stand around X's contact, and the second stage's four between
supply and Y contacts. The gates of each stage are joined by poly between the
diffusions, A with its pad at x = 0.69 um and X with its pad at 2.73 um, which met1 on the
0.85 track reaches from X's contact column. Y's two contact columns are joined on met1 at
1.87, and its pin stands on a li1 stub at x = 3.91 um, on the access grid, where Y's
mcon also stands. With that mcon on the contact column at 3.75 um, the router's mcon on
the pin overlapped it by 10 nm in the block of commit f03fc83, and KLayout's deck found
ten contacts longer than 0.17 um (ct.1_b) in the routed check.

A first drawing with one finger in the first stage, 9 sites wide, rose in 86 ps and fell
in 125 ps at tt (40 ps input slew, 2 fF), because X rose slowly into the eight gates of the
second stage. The second finger brings the figures of ``make char`` at commit 96ecebc to
the following, in ps at 40 ps and 2 fF. The fall is still later than the rise, because
the second stage's pfets are weaker than its nfets, so a clock through the buffer has
its high phase lengthened by about 21 ps at tt at each buffer.

===========  ====  ====  ====
arc          tt    ss    ff
===========  ====  ====  ====
A rise to Y  63    90    49
A fall to Y  84    118   60
===========  ====  ====  ====

Its characterisation takes loads of 2 to 240 fF, the base grid times its drive (section
6.1), so its Liberty gives 240 fF as max_capacitance.


4. lu_dcvsmux2_1
================

4.1 Circuit
-----------

The MUX follows the precharged DCVS structure with the data pairs next to the clocked
feet and the select pair next to the dynamic nodes. D_N discharges when S & A1 or
S_N & A0, and D when S & A1_N or S_N & A0_N. The output inverters drive X from D_N and
X_N from D, so both outputs are 0 while CLK = 0. Each output inverter pulls up through
two pfets of 0.61 um by 0.18 um in parallel (PX and PX2, PXN and PXN2), which raise the
output to 90 % of VDD within the shortest high phase of min_evaluate at ss (section 8.3).
Each of the four intermediate nodes
C1 to C4, and D and D_N, has its own precharge pfet, and D and D_N are held by a
cross-coupled keeper pair.

Each data device has a clocked foot of its own (MFA to MFD). With one foot per data
device every branch ends at a VGND contact, so no foot node needs wiring. In every
evaluate phase exactly one data device of each pair conducts, so two of the four feet
carry current, one in each half, whatever the data.

A pair device is one whose gate is a rail of a true/complement pair (A0 and A0_N, A1 and
A1_N, S and S_N, D and D_N). Every pair device is drawn at W = 0.55 um or more and
L = 0.18 um or more. The clocked devices (feet and precharge pfets) have CLK on their
gates and are drawn at L = 0.15 um. The device sizes and the reasons for them are given in
``doc/sizing.rst``.

4.2 Layout
----------

The cell is 29 sites (13.34 um) wide. Its left half holds D, C2 and C4, the output
inverter of X_N, the precharge devices of D, C2 and C4, and the feet of A0_N and A1_N.
The second finger of X_N's pull-up stands at the cell's edge, with its source contact
at x = 0.34 um, and its gate joins D's gate by poly between the diffusions at
y = 1.25 um. The right half is its mirror image about x = 6.67 um, with every true and complement
name exchanged, and is written by the generator from the left half, so the two halves
are equal by construction. The keepers sit between the halves.

The select pair cannot be mirrored onto itself: S and S_N each gate one device in each
half. The two select straps run on the met1 tracks at y = 0.51 and 0.85 um and exchange
them twice. Near the ends S_N runs on the track beside the VGND rail and S above it; in
the middle S runs beside the rail and S_N above it. At x = 4.46 to 5.18 um and at its
mirror image S passes under S_N on li1, so the shape of S_N is the mirror image of the
shape of S, apart from those two crossings. S couples to D as S_N couples to D_N, and
each strap spends the same length beside the rail. The S strap reaches past its pads to
x = 3.29 and 10.05 um, the length that makes the two totals equal.

The keepers' gates cross between the halves. D crosses on li1 below the gate pads, at
y = 0.50 um, and D_N on met1 above them. D_N's contact column runs down on li1 to the
same height as D's, as its mirror image, so D and D_N differ in the crossing alone, and
D's crossing keeps 0.33 um from the VGND rail. The clock reaches the right half by poly
under the keepers.

4.3 Pair capacitance
--------------------

The cellpair bench (``lutile cellpair``) reads the netlist that ``signoff extract`` writes
and sums the capacitors on each net, every capacitor counted in full on each of its nets
and the supplies taken as ground. Every dual-rail cell (kind dcvs) is read. The pairs are
the nets X and X_N and the nets that the mirror exchanges, and a dual-rail cell with no
pair stops the bench. The figures of the drawn cell, from the cellpair bench at tt in the
signoff run of commit 1cfbd79, are given below in fF.

==========  =====  =====  ==========
pair        true   comp.  difference
==========  =====  =====  ==========
D, D_N      2.22   2.22   0.24 %
A1, A1_N    0.33   0.33   0.20 %
S, S_N      2.39   2.39   0.12 %
C2, C1      0.33   0.33   under 0.1 %
C4, C3      0.32   0.32   under 0.1 %
A0, A0_N    0.29   0.29   under 0.1 %
X, X_N      0.29   0.29   under 0.1 %
==========  =====  =====  ==========

The first drawing, 25 sites wide, had D 10.9 % above D_N and S 11.7 % below S_N. These
were read once from its extracted netlist at commit 5f08bcb, before the cellpair bench
existed, by summing the capacitors on each net. Its charge spread was 3.0 % to 3.1 % at
every corner in one run of the charge_mux bench, which is not committed. D's crossing ran
on li1 beside the VGND rail and D_N's contact column stopped at its met1. Extending that
column and raising D's crossing brought D and D_N to 0.25 % (cellpair in the signoff run
of commit 81b27b6), and the second pull-up fingers to 0.24 %. In the extracted netlist of
that commit S_N ran beside the VGND rail over its whole length, with 0.78 fF to it, and S
ran next to D and D_N. A D_N stub beside the VPWR rail and a longer S strap were tried on
the extracted cell first and left out. The stub moved C1, C3 and X over 1 %, and the
strap's added coupling to D and D_N raised the spread at tt from 1.86 % (charge_mux in
the signoff run of commit 81b27b6) to 2.15 %. The runs of these two trials are not
committed. The exchange of the straps needs li1 room between C2 and the VGND contact,
which the two added sites give.

4.4 Charge per cycle
--------------------

The charge_mux bench (``benches/charge/charge_mux.sp``, written by
``lutile decks``) runs the extracted MUX at each corner with 5 fF on
each output. Each input pair comes from a MUX clocked with it that passes one data pair,
so the rails rise after the clock and return to zero after it falls as in a chain. The
eight vectors of S, A0 and A1 follow a de Bruijn sequence of 64 cycles at 250 MHz, so
every vector follows every vector once, after two cycles of lead-in. ``lutile charge``
integrates the current of the MUX's own VPWR source over each cycle, from 0.5 ns before
a clock rise to 0.5 ns before the next, and prints the spread, (max - min) / mean.

The deck prints its counted window (window_start_ns, window_period_ns, window_cycles)
and ngspice's own integral of the counted source over the window's first cycle
(first_cycle_integral, a ``meas ... integ``). ``lutile charge`` reads them from the
run's output (``--log``) and fails where the window that signoff/lutile.toml gives it
differs from the deck's, or where its own charge of that cycle differs from ngspice's by
more than 1 %. A waveform of another source, or of another window, therefore fails. In a
``signoff sim`` of charge_dff at tt with its 20 mismatch samples, the two charges of the
first cycle differed by 0.16 % to 0.22 % (136.31 fC from the 10 ps samples of the
waveform against ngspice's 136.03 fC at the nominal point).

The figures below come from the charge_mux bench in the signoff run of commit 1cfbd79,
on the cell with the second pull-up fingers, charge per cycle in fC. The mismatch row ran
20 samples at tt.

====================================  ======  ======  ======
figure                                tt      ss      ff
====================================  ======  ======  ======
least charge per cycle                37.48   34.30   41.21
greatest charge per cycle             37.74   34.55   41.50
spread (limit 2.0 %)                  0.72    0.72    0.69
spread of the worst mismatch sample   0.97
(limit 3.0 %, 20 samples)
====================================  ======  ======  ======

The mean charge of each vector at tt in the same run is given below in fC. The vector
before each cycle moved its charge by 0.015 fC at most at any corner.

====  =====  =====  =====
S     A0     A1     fC
====  =====  =====  =====
0     0      0      37.57
0     0      1      37.66
0     1      0      37.73
0     1      1      37.64
1     0      0      37.55
1     0      1      37.67
1     1      0      37.74
1     1      1      37.48
====  =====  =====  =====

The select value no longer moves the charge. What remains follows the data pairs, as the
unselected intermediate node couples to the dynamic node that stays high. The drawing of
commit 81b27b6, with D and D_N balanced and the straps not yet exchanged, drew 34.53 to
35.17 fC at tt in the signoff run of that commit, with S = 1 about 1 % above S = 0. The
drawing with one pull-up finger drew 35.25 to 35.52 fC at tt in the signoff run of
commit 46178e6, a spread of 0.74 % to 0.76 % over the three corners.

The precharge_removed fault removes PC1, the precharge pfet of C1, from the source. The
faults check of the signoff run of commit 1cfbd79 found spreads of 16.9 % to 20.9 % with
it, and that of commit 46178e6, with one pull-up finger, 18.2 % to 22.2 %.


5. lu_rzdff_1
=============

5.1 Operation
-------------

lu_rzdff_1 is a differential return-to-zero flip-flop of two latches in master-slave
order, after Section III-B of the substrate-noise paper. D and D_N form a dual-rail pair
that returns to zero while CLK = 0. The rail that rises while CLK = 1 is captured at the
falling edge of CLK, and Q or Q_N is 1 in the next high phase. Both outputs are 0 while
CLK = 0. A cycle in which neither rail rises stores neither, and both outputs stay 0 in
the next high phase. The pins are given in the following table.

====================  =========  ======================================================
pin                   direction  function
====================  =========  ======================================================
CLK                   input      clock of both latches
D, D_N                input      dual-rail data, both 0 while CLK = 0
Q                     output     CLK & IQ, IQ the rail D at the last CLK fall
Q_N                   output     CLK & IQN, IQN the rail D_N at the last CLK fall
VPWR, VGND, VPB, VNB  supply     as in the kit's cells
====================  =========  ======================================================

The Liberty view holds one ff group with clocked_on "!CLK" and next_state "D", so
Liberty takes IQN as the complement of IQ and does not describe a cycle without data.
The Verilog model stores each rail on its own and stores nothing on an edge from x.

The inputs must keep one rule, which the datasheet and a comment of the Liberty state:
each of D and D_N rises at most once while CLK = 1, and both are 0 while CLK = 0. A
dual-rail gate of the library never breaks it, but a user can. A rail that stays high
after the CLK fall holds the master's head low through MHD (section 5.2), so the master
evaluates only once the rail has returned to zero. When D swaps from 1/0 to
0/1 within a high phase without passing through 0/0, the master stores both rails,
because MIM and MIMN each discharge their SM when their rail rises, and Q and Q_N both
rise in the next high phase. The first drawing did the same. The test
``swap_without_return_to_zero_on_the_extracted_flip_flop`` (``tests/nrz.rs``) runs that
case on the extracted flip-flop at tt with the swap at 0.4, 0.8 and 1.2 ns into the high
phase, beside a control without the swap. On the redrawn cell both rails reached
1.800 V at every swap time, and the control and the following cycles were right. The
case is kept as a listed miss in ``tests/misses``. signoff/pending cannot hold it,
because the locked pending list lets the project add only rows whose reason starts with
'tool:'.

A rail that rises while CLK = 0 breaks the same rule. The first drawing's master closed
its input stage in that phase and ignored such a rail, while the redrawn master stores
it in SM; MHD then holds the master's head low until the rail returns to zero, and the
master evaluates it in the next low phase if the rail stays high through the high phase
between, or at once if it falls within the low phase, so that the slave shows it in the
next cycle. The sequence of ``tests/cases/rzdff_sequence.toml``
holds four such late rails: ``schematic_follows_the_table`` (``tests/rzdff.rs``) runs the
schematic through the sequence with those cycles carrying no data, and
``late_rails_on_the_schematic`` runs it whole, where the late rails of cycles 14, 16, 24
and 25 are shown in the cycles after them. That case is listed in ``tests/misses``.

The Liberty's rise of Q and Q_N from the CLK rise carries ``when : "!D & !D_N"``,
the state that the input rule gives at that edge, and signoff's logic check runs the
flip-flop on the sequence of ``vectors`` in ``signoff/lutile.toml``, which keeps the rule.
The Verilog model keeps a rail that rose while CLK = 1 even if it returns to zero with
the falling edge, as the master does.

The store node SM of each rail floats at power-up. A rail whose SM starts low evaluates
its master once in the first low phase, so the first high phase after power-up can show
both outputs. The reset of that cycle leaves SM high, and the following cycles are right.
The cell source gives the reset levels (SM and SM_N high, M, M_N low, YS and YS_N high)
under ``[cell.register] start``, and the characterisation starts every transient from
them (section 6.3).

5.2 Circuit
-----------

Both latches run on CLK, so the cell has no clock inverter. The master stores D in SM:
MIM discharges SM while CLK = 1, and nothing else touches SM of the rail without data,
which floats high. When CLK falls, PFM powers the master's head HM, and PDM, whose gate is
SM, raises M on the rail with data. M then drives MB low through the inverter MOM and
POM, and MB turns on PRM, which resets SM from HM, and the keeper PKM, which holds M high
through the rest of the low phase.

The slave is precharged by PPS while CLK = 0. When CLK rises, the slave discharges YS on
the rail whose M is high, through MDS and the clocked foot MFS. The inner inverter MZS
and PZS drives ZS from YS, and ZS does three things: it turns on MHS, which holds YS low
through the foot, it turns off the keeper PKS, which holds YS high on the other rail, and
it resets M through MRM and the other rail's M_N through MRXN. M therefore returns to
zero only after the slave has captured it, and the capture depends neither on the load
on Q nor on the slew of CLK. The output inverter MOS, POS and POS2 drives Q from YS, so Q
returns to zero with the precharge.

MFS and MFSN feed one foot node FS. Exactly one rail evaluates in a cycle, so that rail
discharges YS through both feet, and FS is charged once per cycle whatever the data. MRX
holds M of the rail without data low through the high phase once the other rail has
captured, which keeps the charge per cycle independent of the data. PRM is narrow and
short because MB's rise couples PRM's channel charge into SM and HM, which float in the
high phase, and a wider PRM made the charge per cycle follow the data (sizing section
5.3).

MHD discharges the head HM while D is high. When D rises in a high phase, SM falls and
PDM joins M to HM, which PFM has charged in the low phase before and which floats while
CLK = 1. After a cycle with data, MRM or MRX holds M low and drains HM through PDM. After
a cycle without data the slave holds nothing, so neither is on, and without MHD HM's
charge and PFM's leakage would raise M until the slave showed the rail a cycle early. With
MHD on, HM is held at 0 V, and M, joined to it by PDM whose gate SM is low, stays within
about a threshold voltage of 0 V, below the switching point of MOM and POM. The rail
without data in that high phase floats low with SM high and PDM off, held by no device,
and leakage raises it: that case sets longest_evaluate at ff (section 8.2).
D returns to zero after the CLK fall, as a chain drives it, so MHD releases HM before the
master evaluates. While D falls, PFM and MHD are on together, which adds to the charge of
each cycle with data (section 5.8).

5.3 Phases
----------

One cycle of the flip-flop is given in the following table. Data k is the rail that
rises in the high phase of cycle k.

=================  ====  =====================  ========================  =========================  =====================
phase              CLK   D, D_N                 SM, SM_N                  M, M_N                     Q, Q_N
=================  ====  =====================  ========================  =========================  =====================
high, cycle k      1     data k rises           its node falls            data k-1, reset by ZS      data k-1
falling edge       fall  returns to zero        held                      data k rises               return to zero
low                0     0, 0                   reset after M rises       data k, kept by PKM        0, 0
rising edge        rise  data k+1 may rise      data k+1 may fall         data k taken by the slave  data k rises
=================  ====  =====================  ========================  =========================  =====================

5.4 Devices
-----------

The devices of the true half are given in the following table, W and L in um. The
complement half holds the same devices with N appended to the name, on the nets with
_N appended, except that MFSN, MDSN and MHSN share FS with the true half.

=====  =====  ====  ====  ==============================================================
name   type   W     L     role
=====  =====  ====  ====  ==============================================================
MIM    nfet   0.55  0.18  discharges SM while D is high
PFM    pfet   0.61  0.15  powers the master's head HM while CLK = 0
PDM    pfet   0.61  0.18  raises M from HM, gate SM
PRM    pfet   0.42  0.15  resets SM from HM, gate MB
PKM    pfet   0.61  0.25  holds M high, gate MB
MHD    nfet   0.55  0.20  discharges HM while D is high, gate D
MOM    nfet   0.55  0.18  MB from M, with POM (W 0.61, L 0.18)
MRM    nfet   0.55  0.15  resets M after the slave's capture, gate ZS
MRX    nfet   0.55  0.15  holds M low after the other rail's capture, gate ZS_N
PPS    pfet   0.61  0.15  precharge of YS, gate CLK
MDS    nfet   0.55  0.18  slave data device, YS to FS, gate M
MFS    nfet   0.55  0.15  foot, FS to VGND, gate CLK
MHS    nfet   0.55  0.18  holds YS low, YS to FS, gate ZS
PKS    pfet   0.61  0.50  holds YS high, gate ZS
MZS    nfet   0.55  0.18  ZS from YS, with PZS (W 0.61, L 0.18)
MOS    nfet   0.55  0.18  pull-down of Q
POS    pfet   0.61  0.18  pull-up of Q, with POS2 of the same size
=====  =====  ====  ====  ==============================================================

The cell holds 40 transistors, 20 on each side, each drawn as one finger.

5.5 Schematic figures
---------------------

The schematic sizing of the circuit, with the figures of ``benches/sizing/dff_sizing.sp``
at each corner and the reasons for each size, is given in section 5 of the sizing
document. These are schematic figures, and the extracted cell is judged by the benches of
sections 5.7 to 5.9 and 8.

5.6 Layout
----------

The cell is 40 sites (18.40 um) wide. Its left half holds the true side, the master at
the cell's edge and the slave toward the centre, and the right half is its mirror image
about x = 9.2 um, with every true and complement name exchanged. MRM, MRX, MRXN and MRMN
stand on one diffusion across the centre line, at L = 0.15 um, which the drawn width
allows there.

The met1 tracks carry the following nets in each half: SM and FS at y = 0.51, MB and
CLK at 0.85, the gate pads and YS at 1.19, M at 1.53, and HM and ZS at 1.87. A contact
under an mcon keeps its licon below the mcon, which Magic's technology allows for every
contact, so most gate pads reach met1 without a stub of li1. MHD stands beside MIM on
their shared VGND contact: its gate joins MIM's gate D by poly at y = 0.985 um, and its
HM contact rises on li1 to PRM's HM contact. The two MB gates PRM and PKM are joined by
poly that runs from PRM down to y = 1.345 um, above MHD's gate, and across to PKM, with
one pad at x = 1.88 um, and ZS runs from its pad to the ZS contacts on li1 in the gap
between the diffusions.

Three nets cross the centre, where every met1 track is taken. ZS reaches MRM through a
via1 and a met2 drop across M's track and MRXN by li1 in the gap, while ZS_N joins MRX and
MRMN by poly over the empty p row. M and M_N drop to their contacts on met2 across CLK,
and FS crosses on met3 at y = 1.19 um, reached through met2 and via2 from its met1 track
in each half. FS first crossed on met2 at y = 2.21 um, where the routed block's power
grid dropped its vias onto VPWR through it and shorted FS to VPWR. These met2 and met3
shapes appear as obstructions in the LEF.

The crossing of ZS and ZS_N cannot be drawn as a mirror image, so stubs balance the
capacitance of the pairs that it touches. ZS_N carries a copy of ZS's met2 drop that ends
in met1 and li1 stubs, and ZS carries a wide poly stub toward the VPWR rail, wide met1 on
to x = 9.04 um and a wider li1 bridge. Their sizes were found by extracting the cell
after each change with ``signoff extract`` and reading ``lutile cellpair``. Without the
stubs ZS was 3.43 % above ZS_N, Q 2.22 % above Q_N and M 1.74 % above M_N, against the
1 % of cell_pair_mismatch. With them every pair of the cell is within 0.4 % (section 5.7).

D sits on the pad of MIM at x = 0.69 um, with a stub of li1 up
to the 1.53 track, Q on li1 at x = 8.05 um and on met1 at 0.51, and CLK on the master's
CLK stub and the met1 of the 0.85 track, each on the access grid of section 1.4.

5.7 Pair capacitance
--------------------

The cellpair bench (section 4.3) reads the flip-flop's pairs: the nets X with X_N and the
nets that the mirror exchanges. The figures of the drawn cell, from the cellpair bench in
the signoff run of commit 732e445, are given below in fF.

==========  =====  =====  ==========
pair        true   comp.  difference
==========  =====  =====  ==========
ZS, ZS_N    2.39   2.40   0.36 %
M, M_N      2.67   2.66   0.27 %
YS, YS_N    1.50   1.50   0.17 %
Q, Q_N      0.50   0.50   0.11 %
D, D_N      0.37   0.37   under 0.1 %
HM, HM_N    0.73   0.73   under 0.1 %
MB, MB_N    1.27   1.27   under 0.1 %
SM, SM_N    1.07   1.07   under 0.1 %
==========  =====  =====  ==========

5.8 Charge per cycle
--------------------

The charge_dff bench (``benches/charge/charge_dff.sp``, written by ``lutile decks``) runs
the extracted flip-flop at each corner with 5 fF on Q and on Q_N. D and D_N come from a
MUX clocked with it that passes one data pair, so they rise after the clock and return
to zero after it falls as in a chain. D takes the sequence 0, 0, 1, 1 four times at
250 MHz, so each of the four transitions of D appears four times, after two cycles of
lead-in. ``lutile charge`` integrates the current of the flip-flop's own VPWR source over
each cycle, as for the MUX (section 4.4). The figures of the charge_dff bench in the
signoff run of commit 732e445, with 20 mismatch samples at tt, are given below in fC.

====================================  ======  ======  ======
figure                                tt      ss      ff
====================================  ======  ======  ======
least charge per cycle                98.49   90.37   110.62
greatest charge per cycle             99.04   90.98   111.29
spread (limit 2.0 %)                  0.56    0.68    0.60
spread of the worst mismatch sample   1.99
(limit 3.0 %, 20 samples)
====================================  ======  ======  ======

The worst mismatch sample is sample 5, and three samples lie above 1.9 %. With the first
drawing the worst sample was 0.63 % (signoff run of commit 1cfbd79), and before MHD the
redrawn cell's was 2.27 % (signoff run of commit 5d59508). The rail without data keeps its
SM floating high through the high phase, and the charge that the next cycle returns to it
depends on the devices of that rail, which mismatch moves. Against the cell without MHD
(91.77 to 92.01 fC at tt, spread 0.26 %, in the signoff run of commit 5d59508), MHD
raises the charge per cycle by 7.3 % and the spread to 0.56 %. The schematic sizing figures of the same circuit are in section 5 of the sizing
document.

5.9 Skew tolerance
------------------

The rzhold bench (``benches/rzhold/rzhold.sp``, written by ``lutile decks``) runs two
paths of extracted cells at each corner: lu_rzdff_1 driving lu_rzdff_1 (Q to D) and
lu_rzdff_1 driving lu_dcvsmux2_1 driving lu_rzdff_1, with 5 fF on each receiving output.
The receiving flip-flops take their own clock, moved from 100 ps early to 100 ps late in
steps of 10 ps, and each step carries the bits 0, 1, 1, 0 after a 0, so that D makes all
four transitions. ``lutile skew`` reads the receivers' Q and Q_N in the high phases that
carry the bits and prints skew_ps, the largest s for which every step from -s to +s
captured every bit on both paths. The deck states its paths (b and c) and its sweep
(-100 ps to 100 ps in steps of 10 ps) before the steps, as it states its bits, and
``lutile skew`` fails unless every stated path has exactly one line at every step of the
stated sweep, so a run that stopped early or left a path out gives no figure.

Every step captured at every corner, so skew_ps is 100 ps at tt, ss and ff, the sweep's
bound, against the 50 ps of dff_skew_tolerance. This holds in the signoff runs of
commits 46178e6 and 1cfbd79 on the first drawing and of commit 5d59508 on the redrawn
cell. The master stores each rail in SM at any time of its own high phase, and a late
return to zero of the driver cannot undo it, so the tolerance is set by the overlap of
D's high pulse with the receiver's high phase. The test
``receiver_captures_at_the_sweep_bound_in_a_second_simulation`` runs the flip-flop pair
in a transient of its own at 100 ps either way, where it captures, and 2.1 ns late, past
the driver's return to zero, where it loses the bits.

5.10 The first drawing and the redrawn cell
-------------------------------------------

The first drawing of lu_rzdff_1 (commit eb03e54 and before) and the redrawn cell with
MHD are compared below, at tt, ss and ff where a figure has corners. Delays, setup and
energy are the datasheets' (``make char`` at commits eb03e54 and 732e445), CLK to Q at
10 fF interpolated linearly in the typical table between its neighbouring loads (5 and
12 fF in the first drawing's grid, 7 and 20 fF in the new one). Charge, skew and margins
are the signoff runs of commits 1cfbd79 and 732e445, and the largest load and clock slew
the ``make dffdrive`` reports (section 6.1), the redrawn cell's run at commit 732e445. The
first drawing's figures of the load and slew sweep were taken with its second pull-up
fingers. The redrawn cell's setup runs return D to zero at the clock's 50 % point
(section 6.4), and the first drawing's kept D high.

=========================================  ========================  ========================
figure                                     first drawing             redrawn, with MHD
=========================================  ========================  ========================
transistors                                60                        40
sites, area (um2)                          61, 66.78                 40, 43.79
CLK rise to Q rise at 2 fF (ps)            161, 250, 123             137, 211, 108
CLK rise to Q rise at 10 fF (ps)           214, 324, 162             194, 292, 149
CLK fall to Q fall at 2 fF (ps)            150, 213, 113             189, 266, 135
charge per cycle, charge_dff (fC)          136.6, 124.7, 153.0       99.0, 91.0, 111.3
charge spread (%)                          0.20, 0.16, 0.25          0.56, 0.68, 0.60
charge spread, worst of 20 samples (%)     0.63                      1.99
energy per cycle, Liberty (fJ)             230.2, 187.4, 280.2       161.4, 129.6, 210.0
setup of D (ps)                            69, 119, 62               49, 37, 61
skew tolerance (ps)                        100, 100, 100 (bound)     100, 100, 100 (bound)
share_droop (% of VDD)                     4.96, 5.74, 4.67          2.75, 3.01, 3.08
min_precharge (ps)                         232.8, 362.3, 179.5       316.6, 438.5, 232.8
min_evaluate (ps)                          263.3, 392.8, 202.3       278.5, 461.3, 217.6
longest_evaluate (ns)                      100000 (bound) at each    100000 (bound), 26976,
                                                                     2996
largest load at 0.04 ns of clock slew      60 (grid end), 40, 60     60 (grid end) at each
(fF)                                       (grid end)
slowest clock slew at 5 fF (ns)            0.85, 1.0 (grid end),     1.0 (grid end) at each
                                           0.6
Liberty max_capacitance, max_transition    12 fF, 0.25 ns            60 fF, 0.5 ns
=========================================  ========================  ========================

The redrawn cell is 34 % smaller, draws 27 % less charge and 30 % less energy per cycle
and rises 12 to 15 % sooner, and its Liberty takes five times the load and twice the
clock slew. It returns Q to zero 19 to 26 % later, and it needs longer phases:
min_evaluate at ss rose from 393 to 461 ps of the 500 ps that the row allows, and
min_precharge from 362 to 439 ps. Its charge spread over mismatch rose from 0.63 to
1.99 % of the 3 % that the row allows. longest_evaluate at ff is 2996 ns, in a run that
the first drawing did not have: after a cycle without data the rail without data floats
low and leaks up until the slave shows it (section 8.2). The row asks for 1000 ns.

MHD cost the redrawn cell 7 to 14 % of its energy per cycle (147.0, 122.2 and 184.7 fJ
before it, ``make char`` at commit 5d59508) and 7.3 % of its charge at tt, doubled the
capacitance of D and D_N (1.14 to 2.20 fF at tt) and raised min_precharge at ss from
392.8 ps. At 60 fF and ss, a clock slew of 0.6 ns now loses Q, and 0.5 ns is the slowest
that keeps it (``make dffdrive``, section 6.1).

6. Characterisation
===================

``make char`` (``lutile char``) characterises every cell with a logic function at the
three corners of the specification on the netlist that ``signoff extract`` writes, which
is the netlist that signoff simulates again. The device models are the kit's
``libs.tech/combined`` library, read section by section, and ngspice runs with the kit's
``spinit`` settings and one thread. One ngspice process runs one cell at one corner, and
the processes of different cells and corners share the cores. Each corner's Liberty file
goes to ``build/lib``, the typical corner's delays go into the specify blocks of the
Verilog views, and the datasheets go to ``build/doc/cells``. ``make views`` copies all
three into the repository.

6.1 Conditions
--------------

Every input edge is a straight ramp over the whole swing, so a table slew s (20 % to 80 %)
ramps for s / 0.6. Delays run from 50 % of the input to 50 % of the output and slews from
20 % to 80 %, as the Liberty header states. The ngspice options are ``method=gear
reltol=1e-3 trtol=0.15``, with the largest time step a quarter of the input ramp, between
5 ps and 100 ps. Both outputs of a dual-rail cell carry the table's load.

The base grid is given below. A static cell's loads are the base loads times the drive
that its source gives (``drive``, 1 unless given), so lu_buf_4's reach 240 fF. The flip-flop's grid stops at 0.5 ns of clock slew, below
the 0.7 ns at which its sweep loses Q with 60 fF at ss. The Liberty gives the last load
and slew of every cell's grid as each output's ``max_capacitance`` and each input's
``max_transition``, and the setup and hold tables reach 0.5 ns of clock and pin slew.

================  ======================================  ===================================
cells             input slew (ns)                         load (fF)
================  ======================================  ===================================
lu_inv_1, MUX     0.01, 0.04, 0.15, 0.5, 1.5              0.5, 2, 7, 20, 60
lu_buf_4          0.01, 0.04, 0.15, 0.5, 1.5              2, 8, 28, 80, 240
lu_rzdff_1        0.01, 0.04, 0.15, 0.5                   0.5, 2, 7, 20, 60
setup and hold    clock and pin: 0.02, 0.1, 0.25, 0.5
================  ======================================  ===================================

The first drawing's limits of 12 fF and 0.25 ns were set by a one-off sweep of its
extracted netlist, because its slave keepers were gated by Q and lost the race to the
master's reset under a heavy load or a slow clock edge. The redrawn slave's keepers are
gated by the inner node ZS (section 5.2).

The committed sweep bench ``benches/dffdrive/``, run by ``make dffdrive`` outside CI,
runs the extracted flip-flop at each corner over a grid of equal loads on Q and Q_N (2 to
60 fF) and clock slews (0.04 to 1 ns; a slew of 1.2 ns would fill the whole high phase),
with D = 1, 0, 0, 1, 1 after a cycle without data, and judges Q and Q_N in every high
phase as the margins bench does. Every point runs at a largest step of 10 ps and again at
5 ps, and the bench fails if any entry changes. The bench writes every grid point's
verdict into ``benches/dffdrive/points.txt``, and ``lutile sweep`` (``src/sweep.rs``)
reads them: along each axis it sorts the points by value and gives the largest one below
the smallest failing value, and it fails when the smallest point fails, when a point is
missing, repeated or garbled, and when a row or column of the grid has a hole. The
report's limits and the datasheet's section "Load and clock slew" are both written from
this reader.

The run committed in ``benches/dffdrive/report.txt`` on the cell with MHD (netlist of
commit 732e445) passed at every point of tt and ff, and at every point of ss except five:
60 fF at 0.6, 0.7, 0.85 and 1 ns, and 40 fF at 1 ns. Before MHD (netlist of commit
5d59508) 60 fF at 0.6 ns passed too. Halving the step changed no entry, and moved no
judged level by more than 0.05 % of VDD. Its figures are given in the following table. A figure marked "at
least" is the end of the grid. The first drawing's run at commit 1cfbd79 lost Q from
60 fF at ss and from a clock slew of 1 ns at tt and 0.7 ns at ff.

======  ========================================  ========================================
corner  largest Q load at which Q rises (fF),     slowest CLK slew at which Q rises (ns),
        at a 0.04 ns clock slew                   at 5 fF
======  ========================================  ========================================
tt      at least 60                               at least 1
ss      at least 60                               at least 1
ff      at least 60                               at least 1
======  ========================================  ========================================

At 60 fF the slowest passing clock slew at ss is 0.5 ns, lost at 0.6 ns, and every point
of the Liberty's grid lies inside the passing region at every corner. The tests
``load_limit_at_ss_holds_in_its_own_transient`` and
``slew_limit_at_ss_and_the_largest_load_holds_in_its_own_transient``
(``tests/dffdrive.rs``) run the extracted flip-flop again in transients of their own at ss,
at 60 fF with 0.04 ns, and at 60 fF with 0.5 and 0.6 ns.

Where a delay table bends sharply, the midpoint of the interval is added to its index. A
bend is a midpoint at which the straight line between two neighbouring points misses the
parabola through them and a third neighbour by more than 2 % and 2 ps. At most two points
are added to each index of a cell.

6.2 Arcs and side states
------------------------

The arcs follow from each cell's function. A static cell has an arc from every input to
every output that it moves, with its sense. A precharged cell has an arc from CLK to each
output, the output rising at the clock's rise and returning to zero at its fall, and an
arc from each data rail to each output that it raises while CLK is high. The flip-flop
has CLK to Q and Q_N, rising at the clock's rise (``rising_edge``) and returning to zero at
its fall (``falling_edge``).

A side state is a level of every other input. The states of a precharged cell are those
in which no pair has both rails high, which includes a pair with both rails low, as in a
chain during the precharge. Every state of every arc is run at the four corners of the
grid. The state that is slowest at most of them, and for an arc with energy tables the
state that draws the most energy at most of them, are run over the rest. Each table entry
is the greatest value over the states run at its point, so a delay and an energy of one
point can come from different states. The signoff configuration
gives the MUX the same states (``legal``), so that its data arcs are simulated again.

6.3 Runs
--------

The runs of one arc are listed below.

=====================  ==================================================================
arc                    run
=====================  ==================================================================
static                 the input rises 0.5 ns after the start, and falls once the output
                       has settled
precharged, CLK        inputs from the start in precharge, CLK rises at 0.5 ns and falls
                       once the output has settled
precharged, data       CLK rises at 0.5 ns with a 50 ps slew, and the rail rises 0.6 ns
                       after the clock
flip-flop, CLK         CLK starts high with the data rail high, falls to capture, rises
                       1.5 ns later (the measured rise) and falls again. The rail returns
                       to zero 70 ps after the capturing edge and rises again 150 ps
                       after the measured rise, the other rail in the second state.
=====================  ==================================================================

Each phase lasts the ramp plus 1 ns plus 50 ps per fF of load, and a run fails when the
output has not reached 90 % of VDD before the clock falls, or when the other output of a
pair rises above 10 % of VDD.

The internal energy of an output is the supply energy of the window from its rising edge
to the next edge (``rise_power``) and from there to the end (``fall_power``), less the
load's C V2 in the rising window and the cell's mean leakage. For a precharged cell it
holds the whole cycle. The data rails of the precharged cells carry their own energy,
measured while CLK is low, and those of the flip-flop while CLK is high, when the input
rule lets them rise. The input capacitance is the charge that the
source delivers over the ramp and 200 ps after it, divided by VDD, averaged over the runs
of the pin.

Leakage is the power of all sources at an operating point. A transient first brings each
listed state about, and its last node voltages start the operating point of that state.
The flip-flop's states keep its input rule: both rails are 0 in the state with CLK low,
after a capture of D, and one rail is high in each state with CLK high. Every transient of
the flip-flop starts from the levels of its source's ``start`` (section 5.1), because its
dynamic nodes have no operating point of their own.

6.4 Setup, hold and opening
---------------------------

Setup and hold of D and D_N are taken to the falling clock edge, on which the master
evaluates. Both are judged on the master's output: the pin is stored when M (M_N for D_N)
passes 50 % of VDD no later than 1.1 times its time with early data, while M_N stays
below 10 % of VDD. Setup is the latest rise of the pin, the other rail low, that is
stored. In a setup run the pin starts to return to zero at the clock's 50 % point, or
right after its own rise where that ends later, since the input rule keeps both rails at
zero while CLK is low and a rail that stays high holds the master's head low through MHD
(section 5.2); a later return, as a driver's 70 ps in the arcs, would credit the cell
with a rail that breaks the rule. Before MHD the pin stayed high to the end of the run. Hold is the
earliest return to zero after the edge that is still stored. Each is
found by bisection in eight steps over -1.0 ns to 0.5 ns, to 6 ps, in a high phase of
1.9 ns. The first run, at the
safe end (the pin rising 0.5 ns before the edge, or returning to zero 0.5 ns after it),
gives the master's reference time and is judged as every trial is. A search whose safe end
is not stored fails the characterisation, so no search can leave its start value in the
Liberty as a measured figure. A pin that was still stored at -1.0 ns gives -1.0 ns, which
is the search's bound and not a measured limit. The Liberty names such entries in a
comment above each constraint table, and the datasheet marks them "(bound)". Every hold
entry of the flip-flop is such a bound: the master stores the pin in SM once it has risen,
and a later return to zero does not undo it. The search stopped at -0.3 ns in a high phase
of 0.9 ns until the block's timing (section 7): the block's input registers see their
inputs return to zero up to 0.46 ns before their own falling clock edge at ss, because
their clock arrives 0.73 ns after the port's, and OpenSTA then reported hold slack of
-0.21 ns at ss against a bound that the circuit does not have.

The opening check is taken to the rising edge before the capturing one: the earliest
rise of D (D_N) against that edge that Q (Q_N) does not show in the high phase the edge
opens. A rail that rises while the clock is still low is taken by the master at once and
shown by the slave a cycle early, which breaks the input rule, and the Liberty gives the
limit as ``hold_rising`` with a ``rise_constraint``, so that OpenSTA reports a rail that
reaches a flip-flop too early as a hold violation. Each run holds a high phase without
data, a low phase of 1.9 ns and the opening edge at the table's clock slew, starts from
the register's start levels, and passes when the output stays below 10 % of VDD from the
opening edge to the end of its high phase; the search runs over the same range and steps
as setup and hold. Every entry of the flip-flop with MHD is the search's bound of
-1.0 ns: a rail that rises while CLK is low discharges SM, but MHD holds HM low as long as
the rail stays high, so the master does not evaluate it in that low phase and the slave
does not show it a cycle early. Before MHD, at a clock and pin slew of 100 ps, the
datasheets of ``make char`` gave -150, -203 and -92 ps at tt, ss and ff (commit
06ae842). The test ``flip_flop_opening_holds_in_a_second_simulation`` runs the extracted
flip-flop with D rising at the table's bound and 0.5 ns before it, where Q stays low in
the opened phase, and a control whose D rises in the first high phase, where Q rises in
it. The check was added after the block's Icarus run of section 7.5 lost its sums at ff
while OpenSTA, without it, passed the same inputs.

signoff does not simulate these constraints again. On the first drawing no input
sequence of the flip-flop's ``legal`` and ``precharge`` settings moved D while CLK was
high; on the redrawn cell its logic runs on configured ``vectors``, and signoff simulates
no constraint of a cell with vectors. Its arcs check also notes that no allowed sequence
shows the energy of D or D_N alone, since the input rule lets D move only with the clock
or while it is high, and that leakage was not compared in the states whose operating
point loses the stored value. The test ``flip_flop_setup_holds_in_a_second_simulation``
runs the extracted flip-flop from the register's start levels with D twice and half its
setup ahead of the edge, and returning to zero at the hold.

The flip-flop's entry in ``signoff/lutile.toml`` gives ``legal = "!(D & D_N)"``, so that
the state with both rails at zero, which the input rule holds while CLK is low, is a
legal state; with ``legal = "D ^ D_N"`` signoff's liberty check counted the rise of Q,
whose ``when`` is that state, as a missing arc.


7. OpenROAD block
=================

``make block`` places and routes the 4-bit two-stage adder of ``tests/cases/add4.toml``
from the drawn cells. ``lutile block`` writes its structural netlist: three MUXes per bit
(P = A xor B, the sum P xor CI and the carry P ? CI : A), a register rank on the inputs,
one at the stage boundary and one on the outputs, 12 MUXes and 21 flip-flops in all. An
input captured at the end of the high phase of cycle 0 gives its sum in the high phase of
cycle 3.

7.1 Clock tree
--------------

The clock port enters through a pair of lu_inv_1, which loads the port with one small
input, and drives one lu_buf_4 at the root. The root drives 11 lu_buf_4, and each of those
drives three clocked cells, so that every buffer of a level drives as many as its
siblings. The description gives the tree as ``fanout = [11, 3]``, and ``lutile block``
refuses fanouts whose product is not the number of clocked cells. Each last buffer takes
three cells in the order the netlist writes them, which keeps a bit's registers or its
MUXes together, and the placement draws each buffer toward its three cells. The root
carries 11 inputs of lu_buf_4 and its wire, about 60 fF, which is why lu_buf_4's loads
reach 240 fF (section 3.2).

The tree is written by ``lutile block`` and not built by OpenROAD's
``clock_tree_synthesis``. A one-off run of that command with ``-buf_list lu_buf_4`` after
placement, on the netlist with every CLK pin on the port, which is not committed, split
the sinks into a tree for the 12 MUXes, which it took as macros, and another for the 21
flip-flops, and took the MUX outputs p0 to p3, c1 and c3 as clock nets of their own,
because OpenSTA carries the clock through the MUX's CLK-to-X arcs. The first tree, 51
pairs of lu_inv_1 in five levels with unequal fanouts, was replaced by this one.

7.2 Flow
--------

``flow/block/block.tcl`` runs in OpenROAD. It reads the kit's technology LEF
(``sky130_fd_sc_hd__nom.tlef``), the site and cell LEFs and the typical Liberty, makes a
floorplan on lu_site rows at 60 % utilisation, and inserts lu_tap_1 with a checkerboard
distance of 14.26 um, which puts a tap every 62 sites in each row (section 1.5). The
power grid follows the rails on met1 and adds met4 and met5 straps. The cells are placed,
the clock nets are repaired against the slew and load limits of the typical and slow
Liberty, both loaded, with wires estimated from the placement, and placed again; the data
nets are not repaired, since a buffer on one rail of a pair would break the pair's
symmetry. On this tree the repair inserts nothing. The gaps are filled with lu_tap_1, because lu_fill_1 is not drawn yet, and met1 to met4 are
routed. ``flow/block/stream.py`` streams the DEF to GDS in KLayout with the kit's layer
map, each cell taking its own GDS.

The figures of the ``make block`` runs of three trees are given below: commit 20d5cda
with the lu_buf_4 tree, 5d59508 with the redrawn flip-flop and the inverter tree, and
1cfbd79 with the first drawing. The run of commit 1cfbd79 took about 33 s on one core.

=============  ==============================  ==============================  ==============================
figure         commit 20d5cda                  commit 5d59508                  commit 1cfbd79
=============  ==============================  ==============================  ==============================
die (um)       58.71 x 58.71                   61.73 x 61.73                   68.94 x 68.94
core (um)      48.76 x 47.60                   51.52 x 49.98                   58.88 x 57.12
MUX, DFF       12, 21                          12, 21                          12, 21
lu_inv_1       2 (the port's pair)             102 (51 clock pairs)            102 (51 clock pairs)
lu_buf_4       12                              0                               0
lu_tap_1       794                             858                             1137
=============  ==============================  ==============================  ==============================

The block passes the DRC (Magic and KLayout) and LVS of the routed check in the signoff
runs of these commits, with 1314 devices at commit 5d59508 and 1776 at 1cfbd79. The block
of commit 732e445, whose flip-flop holds MHD, has the die, core and cell counts of
commit 20d5cda, and its routed check passes with 1300 devices.

7.3 Constraints
---------------

``flow/block/add4.sdc`` clocks the block at 250 MHz with propagated clocks and 50 ps of
uncertainty, drives the clock port with lu_buf_4 and the data ports with lu_rzdff_1's Q,
loads each output with 2 fF and takes it at the clock's fall with 94 ps of setup, the
flip-flop's largest. The data ports are stated as flip-flops of this library drive them
from behind a clock tree like the block's: a rail rises the tree's insertion delay at the
input registers plus the flip-flop's CLK to Q after the port's rise, and returns to zero
the same after the port's fall. The SDC's ``drive`` line gives these per corner, from the
input registers' clock arrivals of ``lutile blocksta`` on the block of commit 96ecebc and
the flip-flop's datasheet; ``lutile blocksta`` passes the corner to it.

======  ====================  =============================
corner  rise after the rise   return to zero after the fall
======  ====================  =============================
tt      0.647 ns              0.609 ns
ss      0.972 ns              0.906 ns
ff      0.468 ns              0.445 ns
======  ====================  =============================

A first SDC stated the rails at the flip-flop's CLK to Q after the port's own edges (108
to 212 ps after the rise). OpenSTA passed every row with it, hold after the search of
section 6.4 had been widened, but the Icarus run of section 7.5 lost the sums at ff: a
rail then reaches an input register while that register's clock, 0.36 ns behind the
port's at ff, is still low, which the flip-flop's input rule forbids. The Liberty held no
check of a rail's rise against the clock's rise then; the opening check of section 6.4
now gives one, and OpenSTA reports -0.198 ns of hold slack at ff on the input registers
with that first SDC, in a one-off run of ``flow/block/sta.tcl`` that is not committed.

7.4 Timing
----------

``lutile blocksta`` (``src/blocksta.rs``) runs ``flow/block/sta.tcl`` in OpenROAD on the
routed database at one corner. The script extracts the wires with the kit's OpenRCX rules
of the corner (``rules.openrcx.sky130A.nom.calibre`` at tt, ``max`` at ss and ``min`` at
ff), reads the SPEF back, times the block in OpenSTA with the corner's Liberty and the
SDC, and prints every setup and hold endpoint, each clocked cell's latest clock arrival
at its CLK pin on the rise and on the fall, each flip-flop data input that a clocked cell
drives directly, and the pins over a max_transition or max_capacitance. ``lutile
blocksta`` reads those sections and prints setup_slack_ns and hold_slack_ns (the worst
endpoint), skew_ps (the largest difference of clock arrival, on one edge, between a
clocked cell and a flip-flop that it drives) and slew_violations (the pins over a
limit). It fails on a missing corner line or section, an empty path report, an unread
line within a section, a script that stopped early, and a feed of a cell without an
arrival.

signoff cannot run this bench: it voids the figures of a command bench that does not read
the extracted netlist of a cell, and this one reads the routed block. The four block rows
stay in ``signoff/pending`` with that reason, and ``make blocksta``, a stage of
``make check``, judges them in CI in its place: ``lutile blocksta --limits
signoff/lutile.limits.toml`` reads the rows whose figure is ``blocksta.NAME`` from the
specification's locked limits and fails when one misses. Its figures on the block and
Liberty of commit 732e445 with the SDC of section 7.3 are given below. On the block of
commit 20d5cda with the Liberty of commit 43915a0, before MHD, setup slack was 0.855,
0.222 and 1.174 ns and hold slack 0.248, 0.415 and 0.146 ns, set by the opening check of
r2_s0/D against r1_s0, which drives it directly; without that check it was 0.571, 0.888
and 0.404 ns, set by the output S_N[3]. On the block of commit
96ecebc, before the clock nets were repaired in OpenROAD (the repair inserted nothing,
and why the routed block's figures moved with the added steps was not traced), they were
0.842, 0.200 and 1.164 ns of setup slack and 14.8, 20.9 and 10.0 ps of skew, and on that
of commit f03fc83, before lu_buf_4's Y contact moved, 0.848, 0.208 and 1.166 ns and
15.3, 21.4 and 10.7 ps.

======================  =====  =====  =====  ===========
figure                  tt     ss     ff     limit
======================  =====  =====  =====  ===========
setup_slack_ns          0.820  0.177  1.152  min 0
hold_slack_ns           0.573  0.889  0.405  min 0
skew_ps                 10.8   15.1   7.3    max 50
slew_violations         0      0      0      max 0
======================  =====  =====  =====  ===========

The worst setup endpoint is r2_s3/D_N at every corner, at the end of the second stage's
carry chain, and the largest skew is between the MUX m_s2 and the register r2_s2, which
hang on different last buffers, on the clock's rise. Before the tree of lu_buf_4, with the
inverter tree and the first drawing, setup slack was -0.059 ns at ss in a run of OpenSTA
with the same extraction rules that is not in the repository. The worst hold endpoint is
the output S_N[3] at every corner: the flip-flop's opening check is at its bound of
-1.0 ns (section 6.4). The setup slack at ss fell from 0.222 to 0.177 ns; the
flip-flop's D capacitance and setup both rose with MHD, and which of them moved it was
not traced. The test ``skew_agrees_with_a_hand_reading_of_two_arrivals``
checks skew_ps on a fixture kept from the ss run on the block of commit f03fc83 against
the two arrivals read from it by hand.

7.5 Logic
---------

The netlist is simulated in Icarus with the cells' Verilog views and their specify
delays, against a behavioural adder over the 16-cycle sine and the 31-cycle PRBS
operands of the charge benches (``tests/block.rs``). The bench holds each operand from
150 ps after the clock port's rise to 1 ns after its fall.

The same runs are made with the delays of the routed block at ss and at ff: ``lutile
blocksta`` has OpenSTA write an SDF file of the corner from the extracted wires
(``build/blocksta/CORNER/add4.sdf``), the bench annotates it onto the netlist and moves
the data as the SDC's ``drive`` line states for that corner, and the sums must come out
with the block's latency (``timed_block_adds_with_the_delays_of_ss_and_ff``). Icarus
needs ``-ginterconnect`` for the SDF's wire delays. A message of vvp about the SDF fails
the run, except two that leave every delay read: the header's voltage and temperature,
which OpenSTA writes without a typical value, and the timing checks, which Icarus does
not simulate. For Icarus the Liberty's ``sdf_cond`` of the flip-flop's rise is written
``D == 1'b0 && D_N == 1'b0``; in the form of its ``when``, ``!D & !D_N``, vvp refused the
condition.


8. Dynamic margins
==================

8.1 Bench
---------

``lutile margins`` (``src/margins.rs``) measures the margins of the dynamic cells at one
corner, and ``signoff run`` judges share_droop, min_precharge, min_evaluate and
longest_evaluate from it as the bench ``margins`` of ``signoff/lutile.toml``. signoff gives
the command its header of models and the flip-flop's extracted netlist; the MUX's netlist
is the one that ``signoff extract`` wrote for ``make char``. The header must be of the
corner asked for: its temperature, its vdd parameter (read with or without spaces around
the equals sign) and the process of its model section (the kit's parameters_fet file) are
each checked, because ss and ff share 100 C. Every clocked cell is measured, and a clocked
cell whose source lists no held nodes stops the command before any run. The held nodes
are listed under ``held`` in ``[circuit]``: D and D_N of the MUX, each
held high in a high phase whose output from the other one is 1, and SM and YS of the
flip-flop with their complements, held high through a cycle and through a high phase
respectively when the data or Q is 0.

Each cell runs alone, one ngspice process at a time on one thread, with 5 fF on each
output. The clock and the inputs are straight ramps of 50 ps, and times are those of
their 50 % points. A cycle starts with the clock's rise. The rail of each input pair that
carries the cycle's value rises with the clock and falls with it, unless the order below
says otherwise. Two lead-in cycles repeat the end of the sequence, and a flip-flop run
ends with one more cycle that shows its last bit on Q.

The outputs of every cycle after the lead-in are judged. The output that is 1 must stand
above 90 % of VDD at the end of the high phase and the other below 10 % of VDD through
the whole high phase, and both must be below 10 % at the end of the low phase.

- share_droop_pct comes from one run at the nominal phases of 2 ns. The MUX takes its
  eight vectors in counting order in each of eight orders: each pair with the clock and
  the other two 60 % of the high phase later, each pair that late and the other two with
  the clock, every rail in the middle of the low phase before, and every rail after the
  other rail of its pair has risen and fallen in the low phase before. The flip-flop
  takes D = 0, 0, 1, 1 with the clock and late. The two orders with a rail in the low
  phase would break its input rule (section 5.1), so a register takes neither; the first
  drawing, whose input stage was closed in the low phase, took all four. The droop is VDD
  less the lowest level of a held node in a window where it must stay high, in percent
  of VDD, whatever its cause: charge shared with an inner node, or coupling from a rail
  that falls beside it. The outputs of this run are judged too, and a wrong output in any
  judged cycle fails the command, since a node can droop into a false evaluation and
  still droop less than the row's limit. They were right in every cycle at every corner.
- min_precharge_ps and min_evaluate_ps shorten every low phase, or every high phase, of
  a run to the value tried, while the other phase stays at 2 ns. The MUX runs through a
  de Bruijn sequence of its eight vectors (64 cycles, every vector after every vector),
  the flip-flop through D = 0, 0, 0, 1, 0, 1, 1, 1 (every word of three bits). A value
  passes when every judged output is right. The search bisects from 50 ps, one ramp, to
  2000 ps in 8 steps of 7.6 ps. It fails unless 2000 ps passes and 50 ps fails, and it
  gives the shortest value that passed.
- longest_evaluate_ns makes every high phase of a run as long as the value tried, over
  each vector of the MUX once, and for the flip-flop over D = 1, 0, 1, a cycle without
  data, 1, another cycle without data and 0, so that each rail also rises with the clock
  in a high phase in which the slave holds nothing. The lead-in is the cycle without data
  and 0, and the last cycle shows 1. The upper bound of 100 us is judged first. Where it
  passes, the figure is that bound and no search runs; otherwise the search bisects the
  logarithm of the phase from 2 ns to 100 us in 8 steps.

The bench prints each cell's figure with the node and the order of the worst droop and
every value that each search tried, and then the worst over the cells with the cell that
set it. The tests in ``tests/margins.rs`` check the bisection against functions with
known thresholds, the choice of the worst cell in either order, the output and droop
judgements just inside and just past each limit, the held nodes of a source, and
unreadable runs, ``register_droop_cycles_keep_the_input_rule`` that the flip-flop's
droop run keeps both rails at zero while CLK is low, and
``register_long_run_holds_cycles_without_data`` the long run's cycles, the outputs that
it expects after a cycle without data and the rails that rise in it. Six of them check
the figures in simulations written by the test alone, on the extracted netlists. At tt
the flip-flop at 316.6 ps of low phase and at 278.5 ps of high phase, and the MUX at its
own 278.5 ps of high phase, are right in every cycle, and 20 ps shorter each is wrong
(``shortest_low_phase_in_a_plain_transient``, ``shortest_high_phase_in_a_plain_transient``
and ``mux_shortest_high_phase_in_a_plain_transient``). At ff the flip-flop over the long
run's data is right with every high phase a tenth shorter than its longest_evaluate of
2996 ns and wrong with every high phase a tenth longer
(``longest_high_phase_in_a_plain_transient``). The MUX's worst droop at tt, 5.81 % on
D_N, comes out at 5.32 % in a transient of the same three cycles after a shorter lead-in
(``worst_droop_in_a_plain_transient``, within its 10 %, in the run recorded with
commit 1cfbd79). At ff an operating point of the MUX with CLK held high, started with
the held node high, keeps that node at VDD on either side
(``held_node_stays_high_with_the_clock_stopped_high``). This shows a stable state and
not the duration of a phase.

8.2 Figures
-----------

The figures below come from the margins bench in the signoff run of commit 732e445, on
the flip-flop with MHD and the MUX with two pull-up fingers (section 8.3). The row's
figure is the worse of the two cells, the greater for the first three figures. The first
drawing's figures, from the signoff run of commit 1cfbd79, are in section 5.10; the MUX's
figures are the same in both runs.

====================  ======  ==============  ==============  =============  =========
figure                corner  lu_dcvsmux2_1   lu_rzdff_1      set by         limit
====================  ======  ==============  ==============  =============  =========
share_droop_pct       tt      5.81 (D_N)      2.75 (YS)       lu_dcvsmux2_1  max 15
share_droop_pct       ss      5.98 (D_N)      3.01 (YS)       lu_dcvsmux2_1  max 15
share_droop_pct       ff      5.73 (D_N)      3.08 (YS)       lu_dcvsmux2_1  max 15
min_precharge_ps      tt      202.3           316.6           lu_rzdff_1     max 500
min_precharge_ps      ss      286.1           438.5           lu_rzdff_1     max 500
min_precharge_ps      ff      156.6           232.8           lu_rzdff_1     max 500
min_evaluate_ps       tt      278.5           278.5           both           max 500
min_evaluate_ps       ss      430.9           461.3           lu_rzdff_1     max 500
min_evaluate_ps       ff      217.6           217.6           both           max 500
longest_evaluate_ns   tt      100000          100000          both, bound
longest_evaluate_ns   ss      100000          26976           lu_rzdff_1
longest_evaluate_ns   ff      100000          2996            lu_rzdff_1     min 1000
====================  ======  ==============  ==============  =============  =========

The MUX's worst droop falls on D_N while A1 arrives with the clock and S and A0 later
(S late and the rest with the clock at ff), and the flip-flop's on YS, late at tt and
with the clock at ss and ff. No held node of either cell fell by more than 6 % of VDD in
any order.

longest_evaluate is a bound for the MUX. It evaluated nothing falsely in a high phase of
100 us, the upper bound of the search, at tt, ss or ff, so no search ran for it and its
figure is that bound. Nothing is claimed for a longer high phase. Its nodes that must
stay high through a high phase are held by its cross-coupled keepers, which are fully on.
The search's bounds do not bracket an answer there, and the bench reports the bound
rather than failing. Every other search fails when its bounds do not bracket. The
flip-flop at ff failed at 100 us, and the search found 2996 ns, the last bracket 129 ns
wide. The first wrong output at 3125 ns is Q_N in the high phase after the first cycle
without data, in which D rises: MHD holds D's rail, and the rail without data floats low
with SM_N high, held by no device, until leakage raises it and the slave shows it
(section 5.2). Before MHD, the same run found 293 ns at ff (the margins bench with
lu_rzdff_1 alone, on the netlist of commit 06ae842): Q_N rose at 305.7 ns and Q at
447.2 ns, both after a cycle without data, with the rail that rose with the clock. At ss
the flip-flop held for 26976 ns and at tt for 100 us. The row asks for 1000 ns at ff.

min_precharge is set by the flip-flop's master, which evaluates while CLK is low: at ss
its low phase must last 439 ps, longer than the MUX's 286 ps, which is the time its
outputs take to return to zero. MHD took it from 392.8 ps (signoff run of commit
5d59508): in the run at 430.9 ps, M_N had reached 0.87 V when D_N rose again with the
clock, MHDN drained it through PDMN, whose gate SM_N was still low, before MB_N had
fallen and PKMN could hold it, and the slave did not take the rail (waveform of that run
of the margins bench at ss, read once).
min_evaluate is set by the flip-flop at ss, whose slave must discharge YS, raise ZS and
Q and reset M within the high phase, and the MUX reaches the same figure at tt and ff.

8.3 Output pull-ups
-------------------

This section records a change to the MUX and to the first drawing of lu_rzdff_1. The
redrawn flip-flop has its second pull-up finger POS2 from the start (section 5.4).

The first run of the bench, on the extracted cells of commit 46178e6 with one pull-up
finger in each output inverter (0.61 um by 0.18 um), missed min_evaluate at ss: 530 ps
for the MUX and 560 ps for the flip-flop against 500 ps. These runs of
``lutile margins`` came before the bench was committed, and their output is not in the
repository. Those at ss and ff stepped ngspice at up to 40 ps, before the step was held
to 10 ps, and at tt the figures were 354.7 ps and 385.2 ps. In the MUX's run at ss at
530 ps, D_N crossed 50 % of VDD 180 ps after the clock and X 377 ps after it, and X
reached 90 % of VDD at 516 ps: the pull-up, not the tree, took most of the phase. The
flip-flop's Q rose as slowly behind YS.

Three changes were tried on the extracted netlists before any drawing, each by editing the
device lines and running ``lutile margins`` at ss. Neither the edited netlists nor these
runs are committed. Their figures are given in the following table.

==============================================  =============  ==========  =================
min_evaluate_ps at ss                           lu_dcvsmux2_1  lu_rzdff_1  min_precharge_ps
                                                                           (worse cell)
==============================================  =============  ==========  =================
as drawn first, steps of up to 40 ps            529.9          560.4       362.3
pull-down nfet L = 0.28 um (skewed high)        545.1          575.6       369.9
pull-down nfet L = 0.35 um                      552.7          590.8       400.4
pull-up pfet W doubled to 1.22 um               423.2          377.5       354.7
==============================================  =============  ==========  =================

A longer pull-down nfet raised the inverter's threshold but loaded the dynamic node and
the output more, and made both cells slower. The pair rule of section 4.1 keeps the
pull-up at L = 0.18 um, and the pfet row holds at most 0.615 um per finger (section 1.2),
so the pull-up takes a second finger. The flip-flop's fits beside the clock inverter,
between Q's contact column and the inverter's VPWR contact, and its width stays 61
sites. The MUX's stands at the cell's edge, and the cell grows from 27 to 29 sites,
from 29.56 to 31.75 um2 (7.4 %).

The trade is given below. The figures after the change come from the signoff run and the
``make block`` run of commit 1cfbd79, and those before it from the same runs of
commit 46178e6, except the margins before it, which come from the first runs of
``lutile margins`` above. The delays are those of the datasheets committed at the two
commits, at 40 ps and 2 fF.

- min_evaluate at ss fell from 530 and 560 ps to 430.9 and 392.8 ps, and the CLK-to-output
  rise fell from 198 to 182 ps for the MUX and from 197 to 161 ps for the flip-flop at
  tt.
- The return to zero is slower, because the outputs carry two drains: the CLK-to-output
  fall rose from 120 to 131 ps for the MUX and from 135 to 150 ps for the flip-flop at tt,
  and the MUX's min_precharge at tt from 179.5 to 202.3 ps. The flip-flop still sets
  min_precharge.
- The charge per cycle at tt rose from 35.25 to 35.52 fC to 37.48 to 37.74 fC for the MUX
  and from about 135.0 to about 136.4 fC for the flip-flop. mux_charge_spread reads
  0.69 % to 0.72 % (0.74 % to 0.76 % before), and its worst mismatch sample 0.97 %
  (1.12 %). dff_charge_spread reads 0.16 % to 0.25 %, and its worst sample 0.63 %.
- cell_pair_mismatch reads 0.24 % on D and D_N (0.25 % before). The block's die grew from
  68.57 um to 68.94 um square with the wider MUX, and the rzhold bench still captured
  every bit at 100 ps of skew either way.
