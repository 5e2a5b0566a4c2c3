# Redrawn lu_rzdff_1: circuit study and layout fragments

This folder holds the schematic study and the layout drafts of issue 17, which redrew
lu_rzdff_1 with at most 40 transistors in at most 40 sites. The cell that came of it is
`cells/lu_rzdff_1.toml`, described in specification section 5 and sizing section 5.
Sections 1 to 5 below record the study in the order it was made, and name the script of
each figure. The scripts are study aids: no test or CI run calls them, and they read the
sources and the build folder as they stood when they ran. Section 6 says how the drawn
cell differs from the last draft here.

## 1. Circuit

`circuit.toml` is the `[cell]` and `[circuit]` part of a new cell source with 38
transistors (19 on each side), with the sizes of the second sizing pass (section 4). Both
latches run on CLK, so the cell has no clock inverter.

| stage | devices (true side) | operation |
|---|---|---|
| master input | MIM | D discharges SM while CLK = 1 |
| master head | PFM, PDM, PRM | while CLK = 0, PFM powers HM, PDM (gate SM) raises M and PRM (gate MB) resets SM from HM |
| master latch | MOM, POM, PKM | MB = !M, and PKM (gate MB) keeps M high through the low phase |
| master reset | MRM, MRX | ZS resets M and MRXN's M_N, ZS_N resets M_N and MRX's M, so M returns to zero only once the slave has captured it |
| slave | PPS, MDS, MFS | YS is precharged while CLK = 0 and discharged through MDS (gate M) when CLK rises; MFS and MFSN both feed one foot node FS |
| slave keepers | MZS, PZS, MHS, PKS | ZS = !YS holds YS low (MHS) and turns its keeper PKS off |
| output | MOS, POS, POS2 | Q = !YS |

The slave's keepers are gated by the inner node ZS, not by Q, and M is reset by ZS, so
the capture does not depend on the load on Q or on the clock slew. SM of the rail without
data floats high through the high phase. A keeper PHM gated by SM_N (40 devices) held
it, but its gate crosses the centre line, and without it the cell still worked for a
10 us high phase at ff and failed at 100 us, where SM_N had drooped to 0.66 V.

## 2. Figures of the first pass

All figures in this section come from `ff.py` (`{"final": 4}`) on the schematic with contacted
diffusions of 0.29 um on every terminal and no wiring. 40 ps clock slew and 5 fF on Q
and Q_N unless stated.

| figure | tt | ss | ff |
|---|---|---|---|
| charge per cycle (fC), `ff.run` | 65.0 | 61.8 | 74.5 |
| spread of the charge per cycle (%) | 1.47 | 0.21 | 0.83 |
| CLK rise to Q 50 % (ps) | 175 | 285 | 138 |
| shortest high phase, D with the clock (ns), `minev.py` | 0.30 | 0.45 | 0.30 |
| shortest low phase (ns), `minev.py` | 0.25 | 0.35 | 0.25 |
| 0.5 ns clock slew with 60 fF, `sweep2.py` | right | right | right |
| 1.0 ns clock slew with 30 fF | right | wrong | right |
| receiving clock 100 ps early or late, `checks.py` | right | right | right |

In the first pass `circuit.toml` held the sizes that the first layout attempt assumed,
PRM at L 0.18 and PKM at L 0.25 (`{"final": 5}`, `ffnew5.py`). With them the charge per cycle is 64.4, 61.6 and
74.0 fC and its spread 1.70, 0.49 and 0.31 % at tt, ss and ff, and the shortest phases are
unchanged. A spread of 1.7 % at tt leaves little of the 2 % limit for the extracted cell.

The 1.0 ns failure at ss is the judgement of the dffdrive bench: Q does not reach 90 % of
VDD before the clock starts to fall. The non-return-to-zero swap of tests/nrz.rs still
stores both rails (swap at 0.4, 0.8 and 1.2 ns, tt).

The charge spread comes from the cycles in which the captured bit equals the shown bit
against those in which it differs. `probe.py` splits the VPWR charge by device. The
variants tried on the way, each in `ff.py` under `final` 1 to 3 and the earlier options,
are recorded in the session's closing note.

## 3. Layout

No layout was drawn. With the row template's rules, each half holds 14 gate columns: 5
shared by an n and a p gate of the same net and 9 single-row gates. Every gate column
needs its own poly contact in the gap between the diffusions, and:

- a poly contact needs the other row's gates of other nets at least 0.435 um away (0.495
  for L = 0.30), so single-row gates of the two rows alternate;
- a li1 stub from a poly contact to a met1 track needs both neighbouring diffusion
  contacts 0.34 um away, and a li1 column joining an n and a p contact through the gap
  needs every poly contact 0.34 um away;
- the nets that span a half (M, ZS and CLK) each need a met1 track, and ZS must cross to
  MRXN in the other half.

`anneal.py` and `anneal2.py` order the gate columns of one half by simulated annealing,
with the row rules only (a diffusion break needs two column pitches of 0.5 um, single-row
gates alternate between the rows) and, in `anneal2.py`, a wire length and crossing count.
They find orders of 14 columns, 7.0 um plus the ends, so the 9.2 um half has room on the
row rules alone. `layout.py` writes a `[layout]` section for one such order (the order in
its strips, with every spacing worked out against the rules above and the pins on the
access grid). It does not build yet, for the routing reasons below; it assumes the first
pass's sizes (PRM at L 0.18, PKM at L 0.25).

Rules met on the way that the generator and the kit impose:

- an mcon may not overlap a licon (`lutile cell` stops on a stacked contact), so an n
  contact with its licon at the default height takes its mcon at 0.85 um and a p contact
  at 1.53 um; a contact's licon can be moved (`NET@x:y`) to free 0.51 or 1.87 um, and a
  poly contact takes its mcon at 1.37 um or 0.86 um on a li1 stub, as in the first drawing;
- two mcons of one net on separate met1 shapes still need the met1 spacing, unless joined;
- a p contact's li1 moved down toward a poly contact must keep 0.17 um of vertical clearance
  where it is less than 0.17 um away sideways.

The order of `layout.py` fails in the master, where M (gate of MOM and POM, drains of PKM
and PDM) and MB (drains of MOM and POM, gates of PKM and PRM) interleave along x, and SM
and HM must be joined in the same 2 um, with li1 and met1 alone. A master whose MB gates
sit next to the MB contact, so that li1 in the gap joins them, or a met2 jumper, would
settle it. The slave part and the centre crossing of ZS and ZS_N were worked through in
`layout.py` and are expected to hold.

One more arrangement was sketched and not simulated: a clocked pfet PRC per side in the
reset path (VPWR, PRM, PRC, SM) instead of sourcing PRM from HM, which brings the cell
back to 40 transistors and lets one p strip hold the whole master as two series stacks
(PKM, M, PDM, HM, PFM, VPWR, PRM, RM, PRC, SM) with the n row free under it. M and MB still
cross between the inverter MOM/POM and the keeper PKM, and the earlier runs of a separate
reset stack gave a charge spread of 1.1 to 2 % on the schematic.

`dff_sizing_phm.sp` is the sizing deck of `benches/sizing/` rewritten for the 40-device
variant with PHM (PRM at L 0.25, PKM at L 0.30), with the capture margin (YS below 10 %
before M falls below 50 % at the clock's rise) and the master margin (M above 50 % before
SM is reset) in place of the first drawing's races. Run through `benches/sizing/run.sh`
with that circuit in the cell source, it gave zero wrong bits at tt, ss and ff, capture
margins of 73, 88 and 35 ps, master margins of 162, 233 and 110 ps, and charge spreads of
0.87, 0.68 and 0.37 %, and halving its step moved no figure by more than 0.3 %. With CLK
held low at ff the master rail without data leaked to 21 % of VDD in 1000 ns and crossed
half of VDD after 2.1 us, since nothing holds it low in that phase.

The series-stack variant is `{"final": 6}` (`ffnew6.py`). On the schematic its charge
spread is 1.36, 0.62 and 1.18 % and its shortest high phase at ss 0.50 ns, against 0.45 ns
for `final` 4 and 5.

The shortest high phase is the next circuit problem, whichever layout is chosen. The
first drawing needs 393 ps at ss after extraction (specification 8.2) and the row allows
500 ps. The redrawn circuit needs 0.45 ns at ss on the schematic, the 50 ps grid of
`minev.py` failing at 0.40 ns, because within the high phase the slave must discharge YS,
ZS must rise and MRM and MRX must reset M against PKM before CLK falls. Wiring will add to
that, so the slave and the reset need more speed (a lighter YS, a stronger ZS inverter or
a weaker PKM) before the cell is drawn.

A first sizing pass on that path (`minhi.py` with `ffnew7.py`, at ss, high phases of 0.35
to 0.45 ns in steps of 25 ps) did not settle it. PKS and PKM at L 0.50 together brought
the shortest passing high phase to 0.425 ns, PKM at L 0.50 alone lost bits even at
0.45 ns, and a longer MZS lost them up to 0.45 ns. One failing run was read (`final` 5 at ss with a
0.40 ns high phase): every bit was captured and M was reset in time, and the cycles fail
because Q is still below 90 % of VDD where CLK starts to fall. The shortest high phase is
therefore set by the rise of Q, through YS and the two pull-up fingers, as it is for the
MUX, and YS carries the gates of the ZS inverter besides those of the output inverter.

## 4. Second sizing pass

This pass worked on the shortest high phase at ss and on the charge spread, on the
schematic, with `ffnew7.py`, which now takes any device's size from the `FF7` variable
(`{"NAME": [w, l]}`, `null` to drop a device, `"add"` for more). `w.py` runs the other
scripts on it, with `sharedfs` joining FS and FS_N into one node. Every figure below names
the script that gave it; 40 ps clock slew and 5 fF on Q and Q_N unless stated.

### 4.1 What sets the shortest high phase

`tim.py` at ss on the `final` 5 sizes put YS at 50 % 165 ps after CLK's rise, ZS at 50 % at
355 ps, Q at 50 % at 335 ps and at 90 % at 415 ps. YS falls slowly because PKS, gated by ZS,
stays on until ZS rises, and because MDS and one foot finger discharge five gates. Single
changes, Q at 90 % at ss (`tim.py`):

| change from `final` 5 | Q at 90 % (ps) |
|---|---|
| none | 415 |
| PKS 0.61/0.50 | 365 |
| PKS 0.42/0.50 | 335 |
| PKS 0.42/0.50 and a second MDS finger | 305 |
| PKS 0.42/0.50 and a second MFS finger | 285 |
| PKS 0.42/0.50 and a third pull-up finger on Q | 315 |
| PKS 0.42/0.50, FS and FS_N joined (`tim2.py ... sharedfs`) | 295 |

Joining the two feet gives the rail that evaluates both foot fingers at no cost in devices,
since exactly one rail evaluates in a cycle and FS is charged once per cycle by whichever
MDS is on in the low phase.

### 4.2 What sets the charge spread

With the feet joined and PKS at 0.42/0.50, `sp.py` gave a spread of 1.05, 0.74 and 1.92 %
at tt, ss and ff. `ch.py` at ff showed two levels: 72.8 fC in cycles whose captured bit
equals the shown bit and 71.4 fC in the others. `probe2.py` put the difference in PFM,
which returned 1.19 fC to VPWR in the cycle after its rail had been active. `wv.py` showed
why: when ZS resets M, MB rises while PRM is still on and SM and HM float, and the charge of
PRM's channel lifts HM to 2.39 V and SM to 2.45 V (VDD 1.95 V) at ff; the next cycle either
discharges the lifted SM through MIM or returns HM's excess through PFM, depending on the
data. A series nfet on MIM gated by MB (`MEM`) did not cure it (1.10, 0.95 and 1.70 %) and
lost bits at a 0.40 ns high phase at ss. PRM at 0.42/0.15 did.

### 4.3 The sizes chosen

`circuit.toml` now holds: FS one node fed by MFS and MFSN, PRM 0.42/0.15, PKS 0.42/0.50,
the rest as `final` 5. On the schematic:

| figure | tt | ss | ff | script |
|---|---|---|---|---|
| charge per cycle (fC) | 62.5 | 58.1 | 71.0 | `halfstep.py`, 5 ps step |
| spread of the charge per cycle (%) | 0.45 | 0.48 | 1.12 | `halfstep.py`, 5 ps step |
| CLK rise to Q 50 % (ps) | 131 | 201 | 101 | `halfstep.py`, 5 ps step |
| shortest high phase, D with the clock (ns) | 0.30 | 0.35 | 0.30 | `minev5.py` (through `w.py`) |
| shortest low phase (ns) | 0.25 | 0.35 | 0.25 | `minev5.py` |
| 0.5 ns clock slew with 60 fF | right | right | right | `sweep2.py` |
| 1.0 ns clock slew with 30 fF | right | right | right | `sweep2.py` |
| 1.0 ns clock slew with 60 fF | right | 8 wrong | right | `sweep2.py` |
| receiving clock 100 ps early or late | right | right | right | `checks.py` |
| CLK high for 100, 1000 and 10000 ns | right | | right | `longhigh.py` |

`sweep2.py`, `checks.py` and `longhigh.py` ran at the 10 ps step. At that step the spread
read 0.38, 0.51 and 1.08 %; `halfstep.py` at 5 and 2.5 ps gave 0.45 and 0.47 % at tt, 0.48
and 0.47 % at ss and 1.12 and 1.18 % at ff, so the 5 ps figures move by less than a tenth
when the step is halved and the 10 ps ones do not (CLK to Q is also sampled at the step).
The shortest phases were the same at 10 and 5 ps. The non-return-to-zero swap (`nrz.py`,
swap at 0.4, 0.8 and 1.2 ns, tt) still stores both rails.

### 4.4 Variants rejected

| variant | result | script |
|---|---|---|
| HM and HM_N joined too | spread 0.37, 0.34, 0.11 %, but 3 wrong bits at ff in every shortest-high-phase run (D with the clock) | `sp.py ... sharedfs sharedhm` |
| no POS2 | 0.5 ns with 60 fF wrong at tt and ss; shortest high phase at ss above 0.40 ns | `sp.py`, `sweep2.py` |
| no MRX (36 devices) | spread 10.9, 10.8, 10.5 %; CLK high for 1000 ns at ff loses 4 bits | `sp.py`, `longhigh.py` |
| an nfet MKM gated by MB in place of MRX | L 0.50: no bit captured; L 1.0: spread 7 % | `sp.py` |
| PKM 0.42/0.25 as well | spread 0.33, 0.32, 0.97 % at the 10 ps step; not checked further | `sp.py` |

## 5. Layout, second attempt

The cell was not drawn in this pass either; its master and slave were drawn as a fragment
cell without the centre. What was learned:

- **Stacked contacts.** Magic's sky130A technology file declares every contact stackable,
  and a test cell (lu_inv_1 with mcons on its poly contact and on both diffusion contacts)
  drew no contact marker from Magic's `drc(full)` or from the kit's KLayout deck; only the
  test's own met1 area and spacing were flagged. The generator on this branch therefore no
  longer refuses an mcon over a licon (`src/mag.rs`), and a poly contact off the band between
  the diffusions gets nitride poly cut of its own (`src/generate.rs`). The four landed cells
  come out byte-identical. With stacked contacts a pad takes its mcon at y = 1.19 um, an n
  contact at 0.51 um and a p contact at 1.87 um (its li1 extended to 1.955 um), without the
  li1 stubs that blocked the first attempt.
- **The master routes.** With stacked contacts, and PKM's diffusion broken from PRM's, the
  master fits in 4.2 um with SM on met1 at 0.51, MB at 0.85, M at 1.53 and HM at 1.87, the
  two MB gates joined by poly with one pad, and li1 stubs from the SM and CLK pads down to
  0.51 (x in um, left half): n `SM@0.30 MIM@0.69 VGND@0.92`, `VGND@3.46 MOM@3.69 MB@4.03`;
  p `SM@0.30 PRM@1.13 HM@1.35`, `VPWR@1.87 PKM@2.14 M@2.41 PDM@2.64 HM@2.88 PFM@3.12
  VPWR@3.36 POM@3.69 MB@4.03`; pads D 0.69, MB 1.64, SM 2.64, CLK 3.12, M 3.69.
  `master.py` writes it as a fragment cell, lu_mtest_1 (the master alone, both halves, 40
  sites), built with this branch's generator. Magic's `drc(full)` marked nothing on it but
  the well-tap and latch-up rules (nwell.4, LU.3) that every row cell leaves to its taps, and
  the kit's KLayout deck (`sky130A_mr.drc`, feol and beol) reported no item. LVS was not run
  on the fragment.
- **The slave is drawn too; the centre is not.** `fragment.py` writes lu_ftest_1, the master
  and the slave of both halves without MRM, MRX and the centre: n `VGND@4.55 MFS@4.77
  FS@4.99 MDS@5.25 YS@5.59 MHS@5.98 FS@6.21`, p `VPWR@4.55 PPS@4.77 YS@5.59 PKS@5.98
  VPWR@6.37`, and a merged output of n `ZS@6.89 MZS@7.12 VGND@7.35 MOS@7.58 Q@7.81` and p
  `ZS@6.89 PZS@7.12 VPWR@7.35 POS@7.58 Q@7.81 POS2@8.04 VPWR@8.27`, with CLK on met1 from
  the master at 0.51 and up to the CLK pad at 1.19, FS at 0.51, YS at 0.85 from its through
  contact to the YS pad at 7.35, M at 1.53, and ZS joined from its pad to its contact by li1
  in the gap. Magic's `drc(full)` marks only the met1 area of the ZS mcon at (6.89, 1.87),
  left there for the route to the centre, and the well-tap rules; the KLayout deck reports the
  same two met1 areas and nothing else. In the fragment PKS is 0.61/0.50, because the
  generator gives the YS contact the width of PPS (0.61) up to PKS's gate, and the poly from
  a 0.42 wide PKS down to its pad would run beside that taller diffusion; `sp.py` with PKS at
  0.61/0.50 gave a spread of 0.25, 0.92 and 1.30 % and the same shortest high phase at ss
  (0.35 ns) at the 10 ps step. LVS was not run on the fragment.
- **What the centre must hold.** The fragment leaves 0.93 um from 8.27 to the centre line.
  MRM and MRX fit there only at L = 0.15 (`VGND@8.34 MRM@8.555 M@8.77 MRX@8.985 VGND@9.2`),
  with pads 0.43 um apart where 0.48 is needed, and the M contact between them cannot take a
  li1 riser (both pads 0.215 um away) or an n-level mcon (the track at 0.51 is wanted by FS).
  Nets that must cross the centre line or reach it, on five met1 tracks: FS (the joined
  feet), CLK (the CLK pads of the two halves, 8.9 um apart), ZS and ZS_N (each to the other
  half's MRX), and M and M_N down to their n contacts. In the slave region the tracks already
  carry FS, YS, M and ZS, and the pads' mcons sit at 1.19, so CLK has no track from the slave's
  CLK pad to the centre; every assignment tried on paper left one vertical crossing or one
  spacing short. Variants worked through on paper and found wanting:
  - the six clock devices at the centre under one CLK pad (CLK then crosses nothing and FS is
    local, but MRX can no longer stand near the centre, so ZS and ZS_N would cross the whole
    slave region; the half between the master and the clock devices is 0.2 um short);
  - the inverter POM/MOM moved into the master's first diffusion break, so that PFM shares its
    VPWR contact with PPS and one CLK pad serves PFM, PPS and MFS (saves about 0.6 um and the
    CLK wire from master to slave, but CLK must still cross the centre);
  - MRM and MRX sourced from FS instead of VGND, so that the centre contact could be FS
    (`sp.py` and `checks.py` through `w.py`: spread 2.68, 0.31 and 3.70 %, bits lost at a
    0.35 ns high phase at ss; rejected);
  - ZS_N carried from MRMN to MRX by poly over the empty p row at the centre, with ZS on li1
    in the gap (removes one met1 crossing, but the MRM pad then cannot reach its met1 track
    between the POS2 VPWR contact and MRX's poly).
  Ways out for the next attempt: via1 and met2 jumpers at the centre and for CLK (the
  generator would have to learn via1 and met2, and the LEF would carry met2 obstructions), or
  a search over column orders with these rules and a track assignment, in place of paper.
- **Rules used** (template of `src/template.rs`): pads 0.48 um apart; a pad at least
  0.345 + L/2 um from a gate of another net in the other row; li1 through the gap at least
  0.34 um from any pad; a stub from a pad up to 1.37 um or down to 0.86 um clear of contacts
  only when their licons sit at 1.83 (p) or 0.39 um (n); two mcons on adjacent met1 tracks
  never at the same x; a diffusion break of 0.52 um between contact centres.

`render.py` draws a built cell with net names and `drc.sh` runs Magic's DRC on it, the two
aids used while drafting.

## 6. The drawn cell

The cell was drawn from the fragments of section 5 with via1 and met2 at the centre,
which the generator learned (with via2 and met3 later, for FS). The centre holds
`VGND@8.34 MRM@8.555 M@8.77 MRX@8.985 VGND@9.2`: ZS reaches MRM by a met2 drop from its met1
track and MRXN by li1 in the gap, ZS_N joins MRX and MRMN by poly over the empty p row, M
and M_N drop to their n contacts on met2, and FS crosses on met3. Stubs balance the
capacitance of that crossing (specification 5.6). The sizes are those of section 4.3
except PKS, drawn at 0.61/0.50 as in the fragment, and MRM and MRX, at L 0.15 for the
centre's width; the schematic figures of the drawn
circuit are in sizing section 5.

The drawn cell has since gained MHD and MHDN (40 transistors), which discharge the
master's head HM while D (D_N) is high, so that after a cycle without data HM's charge
and PFM's leakage no longer raise the rail that rises (specification 5.2). No script of
this folder has that device.
