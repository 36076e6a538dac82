========================================
paddock-sleep comparison, release 1
========================================

1. Controller overheads
=======================

The dissertation on an asynchronous MTNCL MSP430 microcontroller, Section
4.2 (Selective Sleeping), gives the handshake delay that selective sleeping
adds to a stage as equation (3) and the area it adds to a stage split into
N functions as equation (4)::

    delay(TH22) + 2 delay(TH12)                              (3)
    N area(TH22) + area(OR tree of width N) + (N + 1) area(TH12)   (4)

One TH12 of (3) is the sleep generator and the other is the OR of the Ko
combination. The Ko product is not counted, because an MTNCL stage needs it
anyway. Release 1 maps each term to one cell: TH22 is th22s_1, the
sleep-generating TH12 is slpgen_1 and the OR terms are the platform's
sky130_fd_sc_hs__or2_1. With N = 2 the Ko path holds one OR level more than
(3) counts, the or2_1 that joins the product and the TH22 sum. The lsh_1 on
each Ko and the iso0_1 on each output rail are not in either equation and
are shown apart.

1.1 Delay
---------

Each term below is a Liberty delay at an input slew of 0.1 ns, computed
at commit b8852da with the path and capacitance functions of
paddock.paths from views/lib/paddock_CORNER.lib, the committed Liberty of
commit 14a1413, and build/lib/platform_CORNER.lib of ``make models``. Each
stage drives the pin capacitance of the next, the last or2_1 drives 10 fF,
slpgen_1 drives the 50 fF of the block's constraints and lsh_1 drives
th22s_1's B and and2_1's A. The or2_1 terms come from our runs on the
netlists that signoff extract writes from the platform's layouts, whose tt
delays lie 5 to 16 % over the platform's own tt Liberty. Rise is the edge
towards RFD on the Ko path and towards sleep on slp.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Term
     - tt rise (ns)
     - tt fall (ns)
     - ss rise (ns)
     - ss fall (ns)
   * - TH22, th22s_1 B to X
     - 0.177
     - 0.343
     - 0.261
     - 0.501
   * - TH12 of the Ko OR, or2_1 A to X
     - 0.089
     - 0.147
     - 0.125
     - 0.201
   * - TH12 of the sleep generator, slpgen_1 A to X
     - 0.478
     - 0.526
     - 0.662
     - 0.817
   * - Equation (3) with these cells
     - 0.744
     - 1.015
     - 1.047
     - 1.520
   * - Extra OR level, or2_1 B to X
     - 0.125
     - 0.169
     - 0.171
     - 0.230
   * - Release 1 overhead
     - 0.869
     - 1.184
     - 1.218
     - 1.750
   * - lsh_1 on Ko, A to X (apart)
     - 0.188
     - 1.677
     - 0.260
     - 2.723
   * - iso0_1 on each rail, A to X at 10 fF (apart)
     - 0.334
     - 0.205
     - 0.491
     - 0.292

Release 1 adds one OR level, 17 % of equation (3) at tt.
The sleep generator is the largest term because it drives the sleep net
of a whole pipeline. lsh_1, which (3) does not count, costs more than the
whole of (3) on the falling Ko edge (1.677 against 1.015 ns at tt),
because its output falls only once the weak hvt pull-up raises its inner
node. On the extracted controller the ko_path bench of the datasheet,
Section 8.4, measured the full Ko path of ko_l(0) including lsh_1 at
0.653 ns rising and 2.493 ns falling at tt, in the clean-clone CI run of
commit ac72fae.

1.2 Area
--------

The areas below are the Liberty areas of commit 14a1413, 1.5984 um2 a site
for our cells and 7.992 um2 for or2_1 and and2_1 from the platform's
Liberty.

.. list-table::
   :header-rows: 1
   :widths: 48 14 18 20

   * - Term, N = 2
     - Cells
     - Area each (um2)
     - Area (um2)
   * - N area(TH22), th22s_1
     - 2
     - 22.378
     - 44.755
   * - OR tree of width N, or2_1
     - 1
     - 7.992
     - 7.992
   * - (N + 1) area(TH12), 2 slpgen_1 and 1 or2_1
     - 3
     - 9.590, 7.992
     - 27.173
   * - Equation (4) with these cells
     -
     -
     - 79.920
   * - Release 1 overhead
     - 6
     -
     - 79.920
   * - lsh_1 on SEL, Ko and the rails (apart)
     - 8
     - 19.181
     - 153.446
   * - iso0_1 on the rails (apart)
     - 4
     - 9.590
     - 38.362
   * - and2_1 of the Ko product (not overhead)
     - 1
     - 7.992
     - 7.992

Release 1 meets equation (4) exactly, since each of its six overhead cells
is one term. The shifters and clamps that the two supplies need are 2.4
times that overhead, so in this controller the level crossing, not the
selective sleeping, sets the area. The dissertation's claim about leakage
is context for these figures and is not used as a pass mark.

2. Cells against the kit
========================

Each release-1 cell is compared with the nearest cells of the kit's
sky130_fd_sc_hd library and, where the platform has one, the nearest
sky130hs cell, at an input slew of 0.1 ns and a load of 10 fF. Both sides
of each figure come from the same bench, paddock.char, run on netlists
that signoff extract writes from the layouts. Ours, the hd cells and the
hs cells are extracted with wire resistance and capacitance, the hd cells
matched against the PDK's hd SPICE and the hs cells against the kit's hs
netlists. The hd level shifter alone keeps capacitance only, because its
netlist with resistance hangs one of its VGND rails from the port through
about 10 kOhm and does not switch. Only area comes from the Liberty of each
side. The hd level shifter takes its low supply and A at VDDL, as lsh_1
does. The figures below are summarised from the tables of the study
paddock-sleep against kit cells, which ``build/venv/bin/python
doc/studies/kit_comparison.py`` wrote at commit 57b33d5. A ratio is ours
over the kit cell's, and the worst arc is the one with the largest ratio.

.. list-table::
   :header-rows: 1
   :widths: 30 16 18 18 18

   * - Pair
     - Area (um2)
     - Worst arc, tt
     - Worst arc, ss
     - Slept leakage, tt and ss
   * - iso0_1 against hd lpflow_inputiso0p_1
     - 9.59 and 7.51
     - A rise, 1.64
     - A rise, 1.57
     - 280 and 883 times, A = 1
   * - iso0_1 against hs and2b_1
     - 9.59 and 11.19
     - A rise, 2.48
     - A rise, 2.55
     - 2.11 and 1.42 times, A = 1
   * - slpgen_1 against hd or2b_1
     - 9.59 and 7.51
     - A rise, 1.12
     - A rise, 1.10
     - no target
   * - slpgen_1 against hs or2b_1
     - 9.59 and 11.19
     - A rise, 1.49
     - A rise, 1.53
     - no target
   * - th22s_1 against hd and3b_1
     - 22.38 and 8.76
     - A fall, 2.03
     - A fall, 1.97
     - 0.21 and 1.95 times, A = B = 1
   * - th22s_1 against hs and3b_1
     - 22.38 and 12.79
     - A fall, 3.23
     - A fall, 3.61
     - 0.0016 and 0.0032 times, A = B = 1
   * - th22s_1 against hd maj3_1
     - 22.38 and 10.01
     - A rise, 1.13
     - A rise, 1.09
     - 0.45 times at A = B = 0 and 1.62 times at A = 1, B = 0
   * - th22s_1 against hs maj3_1
     - 22.38 and 12.79
     - A fall, 2.05
     - A fall, 2.19
     - 0.0023 and 0.0043 times, A = 0, B = 1
   * - th12s_1 against hd or2_1
     - 22.38 and 6.26
     - A fall, 2.32
     - B fall, 2.18
     - 3.92 times at A = 1, B = 0 and 2.75 times at A = B = 0
   * - th12s_1 against hd o21ba_1
     - 22.38 and 10.01
     - A fall, 2.82
     - B fall, 2.98
     - 0.20 times at A = 1, B = 0 and 1.49 times at A = B = 1
   * - th12s_1 against hs o21ba_1
     - 22.38 and 12.79
     - A fall, 3.68
     - B fall, 4.13
     - 0.0016 times at A = 1, B = 0 and 0.0039 times at A = B = 1
   * - th23s_1 against hd maj3_1
     - 31.97 and 10.01
     - A fall, 3.51
     - A fall, 3.30
     - 0.45 times at A = B = C = 0 and 3.06 times at A = 1, B = C = 0
   * - th23s_1 against hs maj3_1
     - 31.97 and 12.79
     - B fall, 7.03
     - B fall, 7.78
     - 0.06 and 0.04 times, A = B = C = 1
   * - lsh_1 against hd lpflow_lsbuf_lh_isowell_tap_1
     - 19.18 and 35.03
     - A fall, 3.24
     - A fall, 3.21
     - 833 times at A = 0, tt, no target

Switching energy has no target and is compared in the kit's form, with
half the load's C V^2 taken off each edge on both sides. The energies of
one output rise and fall at tt are listed below, from the same run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Pair, arc
     - Ours (fJ)
     - hd (fJ)
     - hs (fJ)
   * - iso0_1, A
     - 28.80, 6.70
     - 24.50, -4.20
     - 25.59, -0.70
   * - slpgen_1, A
     - 29.25, 7.78
     - 22.42, -2.67
     - 22.69, 3.34
   * - th22s_1 against and3b_1, A
     - 27.64, 11.79
     - 24.64, -2.76
     - 26.16, 1.19
   * - th22s_1 against and3b_1, SLEEP
     - 53.62, 9.31
     - 33.16, -3.56
     - 39.22, -0.00
   * - th22s_1 against maj3_1, A
     - 27.64, 11.79
     - 22.69, 5.56
     - 20.12, 17.16
   * - th12s_1 against or2_1, A
     - 27.95, 12.70
     - 23.59, -2.89
     -
   * - th12s_1 against o21ba_1, A
     - 27.95, 12.70
     - 25.74, 4.77
     - 26.69, 5.98
   * - th12s_1 against o21ba_1, SLEEP
     - 49.79, 14.65
     - 36.17, 3.14
     - 40.58, 3.74
   * - th23s_1 against maj3_1, A
     - 30.95, 42.46
     - 22.69, 5.56
     - 20.81, 17.16
   * - lsh_1 against lpflow_lsbuf_lh_isowell_tap_1, A
     - 52.99, 48.63
     - 60.97, 58.50
     -

Our cells spend 1 to 10 fJ more than the kit's nearest cells on the
rising edge of the data arcs, and 9 to 20 fJ more on the SLEEP rise of
th22s_1 and th12s_1, where SLEEP also drives the header. On falling
edges they spend 4 to 16 fJ more, and th23s_1 25 to 37 fJ more, except
th22s_1 against the hs maj3_1, whose fall costs more than ours (17.16
against 11.79 fJ on A). lsh_1 spends 8 to 10 fJ less than the hd level
shifter on both edges.

Every pair misses its delay target of no slower than the hd cell at tt
and at ss. iso0_1 misses its leakage targets of below the hs cell and
within 10 times the hd cell at A = 1, while th22s_1, th12s_1 and th23s_1
meet both in every state at tt and ss with their output headers. All the
misses are listed in signoff/pending. The hs cells are faster than the
hd cells and leak 82 to 621 times more while isolating or slept, except
maj3_1 with all three inputs high, where the hs cell leaks 2.0 times the
hd cell's at tt and 54 times at ss. iso0_1 at A = 1 still leaks more
than either, through an lvt pfet that is off across the supply. lsh_1 loses
on its fall, which waits on the weak hvt pull-up, and is the one cell that
is smaller than its kit counterpart, at 55 % of its area. The platform has
no level shifter, so lsh_1 is compared with the hd cell alone.

Each kind of figure of the study was checked once by a separate ngspice
run of a deck of the study's own: one delay, energy and leakage each of
iso0_1 and hd lpflow_inputiso0p_1 and one delay of th22s_1, all within
1 % (Section 5 of the study paddock-sleep against kit cells). Every area was checked against its
LEF macro's width times height. Every delay of the bench on a kit cell whose
Liberty times it at our supplies lies within 25 % of the kit's own
Liberty, from 0.81 (hd maj3_1's B-to-X fall at ss, with C driven as the
Liberty takes it) to 1.23 (hd or2b_1's B_N-to-X rise at tt) of it.

