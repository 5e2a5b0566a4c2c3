.. ----------------------------------------------------------------------
.. spec.rst    Row template and cells of the lutile library
.. ----------------------------------------------------------------------

=====================
lutile specification
=====================

lutile is a library of precharged DCVS cells for SKY130. Every row cell is drawn on one
template by ``lutile cell`` from its source under ``cells/``, and every number of the
template below is set in ``src/template.rs``. The template was proved by the drc and
abutment checks of ``signoff run signoff/lutile.toml``, which placed lu_inv_1, lu_tap_1
and lu_dcvsmux2_1 between taps and side by side in every pair and flip, in rows that share
rails, and found no violation in the kit's KLayout deck or in Magic's full rules.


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

Tap columns stand at most 27.6 um (60 sites) apart in a row, and every cell lies within
13.8 um of a tap column in its own row, row ends included. This keeps every diffusion
inside the 15 um reach to a tap of the kit's latch-up rules. lu_tap_1 is one site wide.


2. Cells
========

The cells drawn so far are listed in the following table. Areas are the figures
``CELL.area_um2`` of ``signoff run signoff/lutile.toml``.

===============  =====  ==========  =============================================
cell             sites  area um2    function
===============  =====  ==========  =============================================
lu_dcvsmux2_1    25     27.37       X = S ? A1 : A0 while CLK = 1, X_N its complement
lu_inv_1         3      3.2844      Y = !A
lu_tap_1         1      1.0948      nwell and substrate ties
===============  =====  ==========  =============================================


3. lu_inv_1
===========

lu_inv_1 is a static inverter of one nfet_01v8 and one pfet_01v8 on a shared gate
column, with the input contact between the diffusions and the output on li1 over both
drains.


4. lu_dcvsmux2_1
================

4.1 Circuit
-----------

The MUX follows the precharged DCVS structure with the data pairs next to the clocked
feet and the select pair next to the dynamic nodes. D_N discharges when S & A1 or
S_N & A0, and D when S & A1_N or S_N & A0_N. The output inverters drive X from D_N and
X_N from D, so both outputs are 0 while CLK = 0. Each of the four intermediate nodes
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

The cell is 25 sites (11.5 um) wide. Its left half holds D, C2 and C4, the output
inverter of X_N, the precharge devices of D, C2 and C4, and the feet of A0_N and A1_N.
The right half is its mirror image about x = 5.75 um, with every true and complement
name exchanged, and is written by the generator from the left half, so the two halves
are equal by construction. The keepers sit between the halves.

The select pair cannot be mirrored onto itself: S and S_N each gate one device in each
half. Both select straps therefore run on met1 from x = 2.34 to 9.16 um, S_N on the
track at y = 0.51 and S at y = 0.85, the S strap past its own pads as a dummy extension.
Both reach their gate pads through the same length of li1 and one mcon at each end.

The keepers' gates cross between the halves. D crosses on li1 below the gate pads and
D_N on met1 above them, so D and D_N differ in that crossing alone. The clock reaches
the right half by poly under the keepers.

4.3 Pair capacitance
--------------------

The wiring capacitance of each pair was read once from the netlist that
``signoff extract signoff/lutile.toml lu_dcvsmux2_1`` writes, as the sum of the
capacitors on each net. It is given in the following table in fF.

==========  =====  =====  ==========
pair        true   comp.  difference
==========  =====  =====  ==========
S, S_N      1.96   2.22   11.7 %
D, D_N      2.10   1.87   10.9 %
A0, A0_N    0.29   0.29   under 0.1 %
A1, A1_N    0.36   0.36   under 0.1 %
X, X_N      0.25   0.25   under 0.1 %
C1, C2      0.34   0.34   under 0.1 %
C3, C4      0.32   0.32   under 0.1 %
==========  =====  =====  ==========

The mirrored pairs agree, but S_N couples to the VGND rail from its track at y = 0.51,
where S does not, and the keeper crossing puts more li1 on D than on D_N. Equal lengths
alone therefore leave S and S_N about 12 % apart, against the 1 % of the
cell_pair_mismatch row. That row and its bench belong to step 4, and the straps and the
crossing must be balanced further before it can pass, for example by exchanging the
tracks of S and S_N at the centre line.
