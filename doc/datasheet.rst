=====================
paddock-sleep cells
=====================

1. Library
==========

paddock-sleep holds the cells of the Selective Sleeping control block of
MTNCL pipelines on SKY130. The cells are drawn in 3.33 um rows that abut
the sky130hs platform cells, so one row can hold both. Every cell is
generated from a klayout.db PCell with device sizes read from its
schematic, and is judged by ``signoff run signoff/paddock.toml``, which
ends SIGNOFF PASS in the clean-clone CI run of commit ac72fae. No
release is cut while
signoff/pending lists a row, and it still lists the widths of th22s_1,
th12s_1 and th23s_1 and the cells' misses against the kit (Section 7).

1.1 Row template
----------------

The row template is listed below in um. ``tests/test_platform.py`` reads
each value from the sky130hs platform's own GDS of its tap, inv_1 and
and3b_1 cells and compares it with the template, and the readback of
``make views`` reads each value back from every generated layout.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - row height
     - 3.33 (9 met1 tracks)
   * - site
     - unit, 0.48 wide; cell widths are whole sites
   * - cell boundary
     - areaid.standardc (81/4), from (0, 0) to (W, 3.33)
   * - VGND rail
     - met1, y -0.245 to 0.245, full width, pin and label VGND
   * - VPWR rail
     - met1, y 3.085 to 3.575, full width, pin and label VPWR
   * - nwell
     - y 1.66 to 3.52, x -0.19 to W + 0.19
   * - nsdm, psdm
     - y -0.19 to 1.66 and 1.66 to 3.52, x 0 to W
   * - li1 and met2 tracks
     - x = 0.24 + 0.48 k
   * - li1 and met1 tracks
     - y = 0.185 + 0.37 k
   * - signal pins
     - li1, centred on an li1 track, labelled in the top cell
   * - rail contacts
     - one mcon per site on each rail, on the li1 tracks
   * - taps
     - none in the cells; sky130_fd_sc_hs__tapvpwrvgnd_1 at most 14 apart

The platform pins only the part of each rail inside the boundary, while
the template pins the whole rail as the platform's LEF does. Body pins VPB
and VNB are labels on the wells and appear in the schematics but not in
the LEF.

2. Devices
==========

The cells use the thin-oxide devices listed below. The generator reads each
device's model from the schematic and draws the threshold layer over its
gate, and refuses any other model.

.. list-table::
   :header-rows: 1
   :widths: 32 14 54

   * - Model
     - Layer
     - Used for
   * - sky130_fd_pr__nfet_01v8_lvt
     - lvtn
     - logic nfets, L 0.35 um or more
   * - sky130_fd_pr__pfet_01v8_lvt
     - lvtn
     - logic pfets and output inverters, L 0.35 um or more
   * - sky130_fd_pr__pfet_01v8_hvt
     - hvtp
     - sleep pfets and the hold-0 network of threshold gates
   * - sky130_fd_pr__nfet_01v8
     - none
     - sleep nfets

A sleep device is a device whose gate is SLEEP or its complement inside the
cell. SKY130 has no high-threshold nfet, so the sleep nfet is the
standard-threshold nfet_01v8, the thin-oxide nfet with the lowest off
current in the kit. Gates of different thresholds on one diffusion are
spaced by the rules below, which the stack generator applies.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Gates
     - Least space (um)
     - Rule
   * - lvt and standard threshold, along the diffusion
     - 0.415
     - lvtn.3b
   * - hvt pfet and another pfet
     - 0.36
     - hvtp.4
   * - lvt and hvt
     - 0.74
     - lvtn.9 with lvtn.4b and hvtp.3

Every threshold layer keeps 0.19 um from the cell's top and bottom edges,
so that rows abutted by their rails keep lvtn.2 and hvtp.2. This limits an
nfet under N_TOP 1.08 um to 0.71 um and a pfet over P_BOTTOM 2.015 um to
0.945 um.

3. Cells
========

The cells built so far are listed below. Widths are read back from the
generated GDS by the readback of ``make views`` at commit b8852da and
agree with the SIZE of each committed LEF. The rule count is the width
that the device rules allow, which is the width to beat.

.. list-table::
   :header-rows: 1
   :widths: 14 34 16 12 24

   * - Cell
     - Function
     - Drawn width
     - Rule count
     - Nearest kit cell
   * - iso0_1
     - X = A, forced to 0 while SLEEP
     - 6 sites (2.88 um)
     - 6 sites
     - sky130_fd_sc_hs__and2b_1, 7 sites
   * - slpgen_1
     - X = A + NOT B_N
     - 6 sites (2.88 um)
     - 6 sites
     - sky130_fd_sc_hs__or2b_1, 7 sites
   * - th22s_1
     - X = A B, forced to 0 while SLEEP
     - 14 sites (6.72 um)
     - 13 sites
     - sky130_fd_sc_hs__and3b_1, 8 sites
   * - lsh_1
     - X = A, A in the VDDL domain
     - 12 sites (5.76 um)
     - 12 sites
     - sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1, 35.03 um2
   * - th12s_1
     - X = A + B, forced to 0 while SLEEP
     - 14 sites (6.72 um)
     - 12 sites
     - sky130_fd_sc_hs__o21ba_1, 8 sites
   * - th23s_1
     - X = A B + A C + B C, forced to 0 while SLEEP
     - 20 sites (9.60 um)
     - 16 sites
     - sky130_fd_sc_hs__maj3_1, 8 sites

3.1 iso0_1 and slpgen_1
-----------------------

Both cells are an input inverter on A followed by a NOR (iso0_1) or NAND
(slpgen_1) of its output AN and the second input. In iso0_1 SLEEP pulls X
low through the sleep nfet and turns off the hvt pfet in series with the
AN pfet, so X is clamped to 0 whatever A does. The devices are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 14 14 26 30 8 8

   * - Cell
     - Device
     - Role
     - Model
     - W (um)
     - L (um)
   * - iso0_1
     - XMN0, XMP0
     - input inverter
     - nfet_01v8_lvt, pfet_01v8_lvt
     - 0.64, 0.94
     - 0.40
   * - iso0_1
     - XMN1, XMP1
     - NOR, AN side
     - nfet_01v8_lvt, pfet_01v8_lvt
     - 0.64, 0.94
     - 0.35
   * - iso0_1
     - XMN2
     - sleep nfet
     - nfet_01v8
     - 0.64
     - 0.15
   * - iso0_1
     - XMP2
     - sleep pfet, in series with XMP1
     - pfet_01v8_hvt
     - 0.94
     - 0.15
   * - slpgen_1
     - XMN0, XMP0
     - input inverter
     - nfet_01v8_lvt, pfet_01v8_lvt
     - 0.70, 0.94
     - 0.40
   * - slpgen_1
     - XMN1, XMN2, XMP1, XMP2
     - NAND of AN and B_N
     - nfet_01v8_lvt, pfet_01v8_lvt
     - 0.70, 0.94
     - 0.35

The sleep devices of iso0_1 are XMN2 and XMP2. While it isolates with
A = 0, AN is high and X is held low through XMN1 and XMN2, and both pfets
are off in series, the hvt one among them, so no off lvt device carries the
full supply alone. With A = 1, AN is low and the lvt input pfet XMP0 is off
with the full supply across it. That path stays, because the input
inverter is driven by data and not by SLEEP. slpgen_1 has no sleep input,
and every device is lvt.

The drawings were chosen by a study of candidates, each characterised at
tt and ss by paddock.char, given in the generated table of
doc/studies/cell_candidates.rst (``build/venv/bin/python
doc/studies/cell_candidates.py`` at commit fe53118). A candidate was
eligible when its SLEEP-driven devices follow Section 2, it was drawn in at
most 7 sites with two access points on every pin, and it leaked no more
than the first drawing while isolating with A = 0. Among the eligible ones
the least A-to-X delay at 0.1 ns and 10 fF was taken. The candidates that
end in an output inverter (iso_nand_buffer, iso_mtncl and slp_nor_buffer)
were characterised on their schematics only and were not drawn. In iso0_1
they leak 5.27 nW at tt while isolating, the off lvt output pfet, against
0.58 nW for the first drawing, and slp_nor_buffer is slower than the drawn
slpgen_1 candidates on its schematic alone, so no drawing of them could
have been chosen. The table below gives the figures of the chosen drawings
at tt and 0.1 ns and 10 fF, against the first drawings.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Candidate
     - A to X rise / fall (ps)
     - Second input to X rise / fall (ps)
     - Leakage isolating, A = 0 / 1 (pW)
   * - iso_first (first drawing)
     - 287 / 213
     - 204 / 108
     - 580 / 7177
   * - iso_sleep (chosen)
     - 334 / 205
     - 256 / 86
     - 3 / 1914
   * - slp_first (first drawing)
     - 201 / 239
     - 129 / 146
     - none
   * - slp_wide (chosen)
     - 200 / 232
     - 130 / 136
     - none

The hvt sleep pfet costs iso0_1 47 ps on the rising edge and cuts its
isolating leakage about 190 times at A = 0 and 3.7 times at A = 1. Both
cells stay 6 sites wide. Their pins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Pin
     - Direction
     - Function
   * - A
     - input
     - data input
   * - SLEEP (iso0_1), B_N (slpgen_1)
     - input
     - sleep, or the select input (active low)
   * - X
     - output
     - output
   * - VPWR, VGND
     - supply
     - 1.8 V and ground rails

3.2 th22s_1
-----------

th22s_1 is the MTNCL 2-of-2 threshold gate with sleep and without
hysteresis. An inner node Z is pulled low by the set network, the lvt
nfets of A and B in series with the sleep nfet, and pulled high by the
hold-0 network, hvt pfets of A and B in parallel. The output inverter
drives X = NOT Z, and its pfet takes VPWR through a header (node h). An
inverter of SLEEP gives SB, which turns the sleep nfet off and the sleep
pull-up on, so Z rises and X falls to 0 whatever A and B do, while SLEEP
itself turns the header off. The devices are listed below, with the
sleep devices marked.

.. list-table::
   :header-rows: 1
   :widths: 12 18 30 12 10 18

   * - Device
     - Role
     - Model
     - W (um)
     - L (um)
     - Sleep device
   * - XMN0, XMP0
     - SLEEP inverter
     - nfet_01v8, pfet_01v8_hvt
     - 0.70, 0.64
     - 0.40
     - yes
   * - XMN1, XMN2
     - set network (B, A)
     - nfet_01v8_lvt
     - 0.70
     - 0.35
     - no
   * - XMN3
     - sleep nfet
     - nfet_01v8
     - 0.70
     - 0.15
     - yes
   * - XMP1, XMP2
     - hold-0 network (B, A)
     - pfet_01v8_hvt
     - 0.64
     - 0.35
     - no
   * - XMP3
     - sleep pull-up
     - pfet_01v8_hvt
     - 0.64
     - 0.15
     - yes
   * - XMN4, XMP4
     - output inverter
     - nfet_01v8_lvt, pfet_01v8_lvt
     - 0.70, 0.94
     - 0.35
     - no
   * - XMP5
     - header, gate SLEEP
     - pfet_01v8_hvt
     - 2.82 (3 x 0.94)
     - 0.15
     - yes

The sleep nfet XMN3 is the standard-threshold nfet_01v8 of Section 2,
gated by SB. It is on while the cell is awake and lies between the set
network and VGND, so it cuts the set network's path to ground while
slept.

While slept, Z is high and X low, and the lvt output pfet XMP4 is off
with the off header in series. Three leakage paths remain: the header
and XMP4 in series, the sleep nfet under the set network, which holds
the full supply alone when A = B = 1, and the SLEEP inverter's hvt pfet
XMP0, off across the supply while SB is held low. The committed Liberty
of commit 14a1413 (views/lib) gives the slept leakage below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - State, SLEEP = 1
     - tt_025C_1v80 (pW)
     - ss_100C_1v60 (pW)
   * - A = 0, B = 0
     - 1.22
     - 11.3
   * - A = 0, B = 1
     - 1.24
     - 12.4
   * - A = 1, B = 0
     - 1.23
     - 11.7
   * - A = 1, B = 1
     - 1.41
     - 16.0

A DC operating point of the schematic in ngspice at commit 6fc98d8,
which has the same schematic as commit 14a1413, puts most of the tt
leakage in XMP0 (0.67 of about 0.76 pA, most of it from the nwell into
its drain). At ss the sleep nfet's path carries the most (0.38 to
0.42 pA, 2.26 pA with A = B = 1), ahead of the header and XMP4 (0.31 to
0.33 pA) and XMP0 (0.20 pA). Awake with X low, the header
is on and XMP4 alone holds off the supply, so the cell leaks 5.27 nW at
tt and 15.4 nW at ss in those states, as it did without the header.

The header width was chosen by the study Output header of th22s_1,
Section 4. It took the narrowest header whose A to X rise at tt lies
within 15 % of the 246 ps of the first drawing, which had no header.
That is 2.82 um, at 282 ps (+14.4 %) in the study's run, while 1.88 um
gave +19.1 %. The committed Liberty of commit 14a1413, on the drawing
described next, gives 272 ps rise and 481 ps fall from A to X at tt
(Section 3.6).

The cell is drawn by the threshold gate generator 14 sites (6.72 um)
wide, against the 13 that the device rules allow with this header. The
output inverter and the header take their own strips on the left, the
header folded into three fingers of the output pfet's 0.94 um. The gate
columns follow in the order B, A, SB, SLEEP, so the n strip reads
``Z [B] m1 [A] m2 [SB] VGND [SLEEP] SB``. The generator routes this
first column order with no spread between the gate columns, but only at
the last of its six offsets of the gate block, 0.40 um. That offset
takes the fourteenth site, because the generator's plan at commit
b8852da gives the same order 13 sites at an offset of 0.24 um or less.
h runs on met1 over the header, and Z, SB and SLEEP each take part of
their path on met1. The kit's and3b_1 does the same logic in 8 sites
without the sleep devices and their threshold spacing. The cell's pins
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Pin
     - Direction
     - Function
   * - A, B
     - input
     - data inputs
   * - SLEEP
     - input
     - sleep; 1 forces X to 0
   * - X
     - output
     - output
   * - VPWR, VGND
     - supply
     - 1.8 V and ground rails

3.3 th12s_1
-----------

th12s_1 is the MTNCL 1-of-2 threshold gate with sleep, X = A + B. It is
drawn by the same generator as th22s_1 and has the same structure, with
the set network's lvt nfets of A and B in parallel above the sleep nfet
and the hold-0 network's hvt pfets of A and B in series. A gate of one
threshold has no hysteresis, so X follows A + B whenever SLEEP is low.
While SLEEP is high, SB turns the sleep nfet off and the sleep pull-up
on, Z rises and X falls to 0, and the header turns the output pfet's
source off. The devices are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 18 30 10 10 20

   * - Device
     - Role
     - Model
     - W (um)
     - L (um)
     - Sleep device
   * - XMN0, XMP0
     - SLEEP inverter
     - nfet_01v8, pfet_01v8_hvt
     - 0.70, 0.64
     - 0.40
     - yes
   * - XMN1, XMN2
     - set network (A, B), in parallel
     - nfet_01v8_lvt
     - 0.70
     - 0.35
     - no
   * - XMN3
     - sleep nfet
     - nfet_01v8
     - 0.70
     - 0.15
     - yes
   * - XMP1, XMP2
     - hold-0 network (A, B), in series
     - pfet_01v8_hvt
     - 0.64
     - 0.35
     - no
   * - XMP3
     - sleep pull-up
     - pfet_01v8_hvt
     - 0.64
     - 0.15
     - yes
   * - XMN4, XMP4
     - output inverter
     - nfet_01v8_lvt, pfet_01v8_lvt
     - 0.70, 0.94
     - 0.35
     - no
   * - XMP5
     - header of XMP4, gated by SLEEP
     - pfet_01v8_hvt
     - 1.88 (2 x 0.94)
     - 0.15
     - yes

The sleep nfet XMN3 is a standard-threshold nfet_01v8 of L 0.15 um
between the set network's common node m and VGND, gated by SB. It is
the only path from Z to ground, so a slept gate can't be set by its
inputs. Three paths still carry leakage while slept: the hvt pfet XMP0
of the SLEEP inverter, off with the full supply across it, XMN3 with the
set network above it, and the output pfet XMP4 in series with the off
hvt header XMP5. The committed Liberty of commit 14a1413 (``make -j4
models`` on the tree of 2312378) gives the slept leakage below. With A or
B high a set nfet is on and XMN3 takes the full supply, which adds about
0.2 pW at tt and 4.4 pW at ss. Awake with X low, the header is on and the
off lvt output pfet leaks 5.27 nW at tt, as in th22s_1.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Slept state
     - tt_025C_1v80 (pW)
     - ss_100C_1v60 (pW)
   * - A = 0, B = 0
     - 1.24
     - 15.1
   * - A = 0, B = 1
     - 1.42
     - 19.5
   * - A = 1, B = 0
     - 1.43
     - 19.5
   * - A = 1, B = 1
     - 1.42
     - 19.6

The platform's sky130_fd_sc_hs__o21ba_1 with B1_N = 1, the cell that
th12s_1 stands in for, leaks 904 to 907 pW at tt and 5068 to 5080 pW at
ss on its extracted netlist, on the same paddock.char bench (the kit
comparison's run at commit 57b33d5, Section 7). th12s_1 leaks less slept
in every state at both corners.

The cell is drawn 14 sites wide against the 12 that the rules allow. The
set network leaves m on both sides of a Z node, so m crosses Z on met1
over the n strip, and the nets need a spread of 0.2 um between the gate
columns to route. The pins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Pin
     - Direction
     - Function
   * - A, B
     - input
     - data inputs
   * - SLEEP
     - input
     - sleep; 1 forces X to 0
   * - X
     - output
     - output
   * - VPWR, VGND
     - supply
     - 1.8 V and ground rails

3.4 th23s_1
-----------

th23s_1 is the MTNCL 2-of-3 threshold gate with sleep, X = A B + A C +
B C, on the same generator. The set network is A B in parallel with C (A
+ B), in lvt nfets above the sleep nfet, and the hold-0 network is its
dual (A + B)(C + A B) in hvt pfets. With SLEEP low X is the majority of
A, B and C, and with SLEEP high X is held at 0 as in th12s_1. The devices
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 18 30 10 10 20

   * - Device
     - Role
     - Model
     - W (um)
     - L (um)
     - Sleep device
   * - XMN0, XMP0
     - SLEEP inverter
     - nfet_01v8, pfet_01v8_hvt
     - 0.70, 0.64
     - 0.40
     - yes
   * - XMN1, XMN2, XMN5, XMN6, XMN7
     - set network (A B, C (A + B))
     - nfet_01v8_lvt
     - 0.70
     - 0.35
     - no
   * - XMN3
     - sleep nfet
     - nfet_01v8
     - 0.70
     - 0.15
     - yes
   * - XMP1, XMP2, XMP5, XMP6, XMP7
     - hold-0 network ((A + B)(C + A B))
     - pfet_01v8_hvt
     - 0.64
     - 0.35
     - no
   * - XMP3
     - sleep pull-up
     - pfet_01v8_hvt
     - 0.64
     - 0.15
     - yes
   * - XMN4, XMP4
     - output inverter
     - nfet_01v8_lvt, pfet_01v8_lvt
     - 0.70, 0.94
     - 0.35
     - no
   * - XMP8
     - header of XMP4, gated by SLEEP
     - pfet_01v8_hvt
     - 1.88 (2 x 0.94)
     - 0.15
     - yes

The sleep nfet XMN3 is again a standard-threshold nfet_01v8 of L 0.15 um
from m to VGND, gated by SB. The slept leakage paths are those of
th12s_1: XMP0, XMN3 under the set network and XMP4 under the off header
XMP8. The committed Liberty of commit 14a1413 gives the slept leakage
below. It is highest with two or more inputs high, where a set path is
on and XMN3 takes the full supply. Awake with X low, the output pfet
leaks 5.27 nW at tt.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Slept state
     - tt_025C_1v80 (pW)
     - ss_100C_1v60 (pW)
   * - A = 0, B = 0, C = 0
     - 1.23
     - 19.6
   * - A = 0, B = 0, C = 1
     - 1.25
     - 24.3
   * - A = 0, B = 1, C = 0
     - 1.23
     - 20.4
   * - A = 0, B = 1, C = 1
     - 1.43
     - 29.9
   * - A = 1, B = 0, C = 0
     - 1.24
     - 22.1
   * - A = 1, B = 0, C = 1
     - 1.43
     - 30.0
   * - A = 1, B = 1, C = 0
     - 1.43
     - 29.9
   * - A = 1, B = 1, C = 1
     - 1.44
     - 30.0

sky130_fd_sc_hs__maj3_1 with its output low leaks 524 to 530 pW at tt and
2847 to 2877 pW at ss in the same run, so th23s_1 leaks less slept in
every state at both corners.

The cell is drawn 20 sites wide against the 16 that the rules allow. As
in th12s_1, m crosses Z on met1 over the n strip, and the nets need a
spread of 0.3 um between the gate columns to route. The pins are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Pin
     - Direction
     - Function
   * - A, B, C
     - input
     - data inputs
   * - SLEEP
     - input
     - sleep; 1 forces X to 0
   * - X
     - output
     - output
   * - VPWR, VGND
     - supply
     - 1.8 V and ground rails

3.5 lsh_1
---------

lsh_1 shifts a signal from the pipelines' VDDL supply up to VPWR. An
inverter on VDDL gives AN, and two pull-down pairs driven by A and AN flip
a cross-coupled pair of long hvt pull-ups. The output inverter drives
X = NOT NQ = A from VPWR. The input pfet has its source on VDDL and its
body in the cell's VPWR nwell.

.. list-table::
   :header-rows: 1
   :widths: 12 24 30 12 10

   * - Device
     - Role
     - Model
     - W (um)
     - L (um)
   * - XMN0, XMP0
     - input inverter on VDDL
     - nfet_01v8_lvt, pfet_01v8_lvt
     - 0.70, 0.94
     - 0.40
   * - XMN1, XMN2
     - NQ pull-down, gate A
     - nfet_01v8_lvt
     - 2 x 0.70
     - 0.35
   * - XMN3, XMN4
     - Q pull-down, gate AN
     - nfet_01v8_lvt
     - 2 x 0.70
     - 0.35
   * - XMP1, XMP2
     - cross-coupled pull-ups
     - pfet_01v8_hvt
     - 0.42
     - 1.0
   * - XMN5, XMP3
     - output inverter
     - nfet_01v8_lvt, pfet_01v8_lvt
     - 0.70, 0.94
     - 0.35

VDDL enters only on a met2 pin that spans the cell from bottom to top on
the met2 track at x = 1.20 um, and never touches the rails. lsh_1 cells
stacked in one column join their VDDL pins into one strap by abutment, and
the LEF declares SYMMETRY X only, so a flip about the row axis keeps the
strap on its track. The cell also uses met1 for the AN and Q crossings and
the VDDL contact, which its LEF lists as obstructions.

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Pin
     - Direction
     - Function
   * - A
     - input
     - data input, driven from 0 to VDDL
   * - X
     - output
     - output, 0 to VPWR
   * - VDDL
     - supply
     - the pipelines' low supply, met2
   * - VPWR, VGND
     - supply
     - 1.8 V and ground rails

The cell is 12 sites wide, the width that the device rules allow, and
19.18 um2 against the 35.03 um2 of the kit's
sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1.

3.5.1 Supply sequencing
~~~~~~~~~~~~~~~~~~~~~~~

VPWR must be up before VDDL rises and must stay up until VDDL has fallen.
The input pfet's source is on VDDL and its body on VPWR, so with VDDL up
and VPWR down that junction is forward biased, which back-powers VPWR and
can trigger latch-up. While VDDL is not yet stable, the controller holds
rst and slp_in high, so every isolation cell clamps its rail whatever the
unpowered shifters hold.
The vddl_first bench of Section 8.3 runs the forbidden order on the
routed controller, where an off VPWR with 1 MOhm to ground rises to 0.49 V
at tt.

3.5.2 VDDL floor
~~~~~~~~~~~~~~~~

The floor is the lowest VDDL at which lsh_1 still switches both ways: X
within 10 % of its rails 5 ns after A moves, with 10 fF on X and VPWR at
the corner's supply. ``benches/lsh_floor.py`` steps VDDL down from the
corner's value in 10 mV steps, in one ngspice run, and stops at the first
step that fails. The floor is the last step that passed. Near the floor
the response is not monotonic in VDDL, so a step that passes below a
failing one is not taken as the floor. signoff runs the bench as
lsh_floor. The floors below were printed by the spec check of ``signoff
run signoff/paddock.toml`` on the extracted layout at commit 7a88bf7,
when the bench still bisected, and the sweep printed the same three
floors in the spec check of the same command in the CI run of commit
2c2f50c and in the clean-clone CI run of commit ac72fae. The schematic column was printed by ``signoff sim
signoff/paddock.toml lsh_floor --schematic`` at commit 7a88bf7.

.. list-table::
   :header-rows: 1
   :widths: 24 12 18 18 14

   * - Corner
     - Temp (C)
     - Floor, extracted (V)
     - Floor, schematic (V)
     - Limit (V)
   * - tt_025C_1v80
     - 25
     - 0.73
     - 0.71
     - 0.80
   * - ss_100C_1v60
     - -40
     - 0.87
     - 0.82
     - 0.90
   * - ss_100C_1v60
     - 100
     - 0.74
     - 0.69
     - 0.90

Each extracted floor was checked by a second simulation at commit
7a88bf7, with the bench's former ``--confirm`` option and the header and
netlist of signoff's run for each corner. lsh_1 switched both ways 20 mV
above every floor (0.75, 0.89 and 0.76 V) and failed to bring X down after
the fall 20 mV below it (0.71, 0.85 and 0.72 V). The slow cold corner sets
the floor. There AN rises through the input pfet with its body on VPWR,
about 0.7 V above its source, and the extracted netlist, which adds
junction and wiring capacitance, floors 50 mV above the schematic.

3.6 Delay, energy and leakage
-----------------------------

The tables below give each arc's delay and internal energy at an input
slew of 0.1 ns and a load of 10 fF, and the range of leakage over the
states that the Liberty lists, with the leakiest state. They are written
by ``build/venv/bin/python doc/cell_figures.py`` from the committed
Liberty of commit 14a1413, which ``make -j4 models`` characterised on the
extracted layouts of commit 2312378. Energy is the Liberty's internal energy, without the
load's own C V^2, so a small negative value means that the cell returned
charge on that edge. lsh_1's leakage includes VDDL.

.. include:: cell_figures.rst

3.7 Pin capacitance
-------------------

The supply domain and input capacitance of every signal pin are listed
below. Each capacitance is the Liberty's, the larger of the rise and fall
values, from the committed Liberty of commit 14a1413. The Liberty gives
X no capacitance and limits its load to 60 fF at every corner.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 25 25

   * - Cell
     - Pin
     - Direction
     - Domain
     - tt_025C_1v80 (fF)
     - ss_100C_1v60 (fF)
   * - iso0_1
     - A
     - input
     - VPWR
     - 5.181
     - 5.070
   * - iso0_1
     - SLEEP
     - input
     - VPWR
     - 2.439
     - 2.386
   * - iso0_1
     - X
     - output
     - VPWR
     -
     -
   * - slpgen_1
     - A
     - input
     - VPWR
     - 5.368
     - 5.252
   * - slpgen_1
     - B_N
     - input
     - VPWR
     - 4.680
     - 4.570
   * - slpgen_1
     - X
     - output
     - VPWR
     -
     -
   * - th22s_1
     - A
     - input
     - VPWR
     - 3.693
     - 3.611
   * - th22s_1
     - B
     - input
     - VPWR
     - 3.628
     - 3.547
   * - th22s_1
     - SLEEP
     - input
     - VPWR
     - 8.561
     - 8.414
   * - th22s_1
     - X
     - output
     - VPWR
     -
     -
   * - lsh_1
     - A
     - input
     - VDDL
     - 8.419
     - 8.200
   * - lsh_1
     - X
     - output
     - VPWR
     -
     -
   * - th12s_1
     - A
     - input
     - VPWR
     - 3.681
     - 3.601
   * - th12s_1
     - B
     - input
     - VPWR
     - 4.143
     - 4.061
   * - th12s_1
     - SLEEP
     - input
     - VPWR
     - 6.482
     - 6.345
   * - th12s_1
     - X
     - output
     - VPWR
     -
     -
   * - th23s_1
     - A
     - input
     - VPWR
     - 7.732
     - 7.567
   * - th23s_1
     - B
     - input
     - VPWR
     - 6.945
     - 6.785
   * - th23s_1
     - C
     - input
     - VPWR
     - 3.917
     - 3.836
   * - th23s_1
     - SLEEP
     - input
     - VPWR
     - 6.367
     - 6.229
   * - th23s_1
     - X
     - output
     - VPWR
     -
     -

4. Pin access
=============

Every signal pin must offer at least two on-grid met1 access points. A
point is a crossing of an li1 x track and a met1 y track where an mcon lies
inside the pin's li1, its met1 pad (the mcon grown by 0.06 um) keeps
0.14 um from other met1 and 0.07 um inside the cell's sides, and the mcon
keeps 0.19 um from other mcons. The counts below were printed by
``python -m paddock.pin_access`` on the GDS of ``make views`` at commit
b8852da, and the tracks by the same command with ``--points``.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - Cell
     - Pin
     - Points
     - Tracks (x, y in um)
   * - iso0_1
     - A
     - 3
     - 0.72; 2.035, 2.405, 2.775
   * - iso0_1
     - SLEEP
     - 2
     - 2.64; 1.295, 1.665
   * - iso0_1
     - X
     - 8
     - 2.16; 0.925 to 2.775 and 2.64; 2.405, 2.775
   * - slpgen_1
     - A
     - 3
     - 0.72; 2.035, 2.405, 2.775
   * - slpgen_1
     - B_N
     - 2
     - 2.16; 1.295, 1.665
   * - slpgen_1
     - X
     - 5
     - 1.68; 2.405 and 2.64; 0.555 to 1.665
   * - th22s_1
     - A
     - 3
     - 4.08, 4.56, 5.04; 0.925
   * - th22s_1
     - B
     - 2
     - 4.08; 1.295, 1.665
   * - th22s_1
     - SLEEP
     - 2
     - 6.48; 2.405, 2.775
   * - th22s_1
     - X
     - 2
     - 0.24; 1.295, 1.665
   * - lsh_1
     - A
     - 2
     - 0.72; 0.555, 0.925
   * - lsh_1
     - X
     - 7
     - 5.52; 0.555 to 2.775
   * - th12s_1
     - A
     - 2
     - 6.48; 0.925, 1.295
   * - th12s_1
     - B
     - 2
     - 6.48; 2.035, 2.405
   * - th12s_1
     - SLEEP
     - 2
     - 2.16; 0.925, 1.295
   * - th12s_1
     - X
     - 2
     - 0.24; 1.295, 1.665
   * - th23s_1
     - A
     - 2
     - 4.08; 0.925, 1.295
   * - th23s_1
     - B
     - 2
     - 7.44; 1.295, 1.665
   * - th23s_1
     - C
     - 2
     - 5.04; 2.035, 2.405
   * - th23s_1
     - SLEEP
     - 2
     - 1.68; 1.295, 1.665
   * - th23s_1
     - X
     - 2
     - 0.24; 1.295, 1.665

5. Sign-off figures
===================

The figures below are those of ``signoff run signoff/paddock.toml`` with
wire and contact resistance extracted (``parasitics = "rc"``), in the
clean-clone CI run of commit ac72fae. Each area is the product of the
size that its lef check reads from the LEF, and equals the Liberty's
area. The wiring is printed by its pex check.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Cell
     - Area (um2)
     - Wiring capacitance (fF)
     - Wiring resistors
   * - iso0_1
     - 9.59
     - 3.525
     - 32
   * - slpgen_1
     - 9.59
     - 3.660
     - 34
   * - th22s_1
     - 22.38
     - 8.283
     - 82
   * - lsh_1
     - 19.18
     - 7.686
     - 59
   * - th12s_1
     - 22.38
     - 8.113
     - 65
   * - th23s_1
     - 31.97
     - 12.614
     - 103

The same run passed every check that applies, with the items listed
below. The goals check does not apply, because no goal has a bound.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Check
     - Items
     - Covers
   * - lock
     - 2
     - the locked files and limits files
   * - rebuilt
     - 15
     - committed LEF, Liberty and Verilog views equal the rebuilt ones
   * - original
     - 6
     - each cell differs from all 1170 kit cells
   * - liberty
     - 108
     - each corner's Liberty read by OpenSTA and Yosys
   * - lef
     - 18
     - size, pins and cover of each cell's LEF
   * - lvs
     - 12
     - devices, ports and port order of each cell
   * - pex
     - 6
     - wiring of each cell (table above)
   * - routed
     - 9
     - a routed block of the cells, its LVS (244 devices) and DRC in Magic and KLayout
   * - drc
     - 6
     - each cell, no violation
   * - spec
     - 2
     - the lsh_1 floors of Section 3.5.2
   * - abutment
     - 1
     - 150 side-by-side junctions in 16 rows, no violation
   * - logic
     - 37
     - each cell's Liberty and Verilog function at each corner
   * - arcs
     - 422
     - the Liberty's figures simulated again
   * - faults
     - 4
     - injected faults, each caught

6. Characterisation checks
==========================

The Liberty views are made by paddock.char on the netlists that ``signoff
extract`` writes, and the sign-off's arcs check simulates each table again.
Two figures were also checked once against simulations of their own,
written in ``doc/studies/char_crosscheck.py`` from the extracted netlist
alone. The results of ``build/venv/bin/python
doc/studies/char_crosscheck.py`` at commit 7a88bf7, on iso0_1 at
tt_025C_1v80, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Liberty
     - Own simulation
     - Ratio
   * - leakage, A = 1 and SLEEP = 1, against a DC operating point
     - 1.914 nW
     - 1.914 nW
     - 1.000
   * - rise capacitance of A, against the small-signal capacitance
       averaged over the swing
     - 5.180 fF
     - 5.156 fF
     - 1.005
   * - capacitance of A, against the small-signal capacitance at 0 V
     - 5.181 fF
     - 4.509 fF
     - 1.149

The Liberty's capacitance is charge over the whole swing with the output
switching, so it holds the Miller peak near the input inverter's threshold
and lies above the small-signal value at either rail.

7. Comparison with the kit
==========================

Every release-1 cell was compared with the kit's nearest cells at 0.1 ns
and 10 fF by ``build/venv/bin/python doc/studies/kit_comparison.py``,
which writes the full tables to the study paddock-sleep against kit cells.
Both sides are characterised by paddock.char on netlists that signoff
extract writes from the layouts. Ours, the hd cells and the hs cells are
extracted with wire resistance and capacitance. The hd level shifter is the
one exception and keeps capacitance only, because its netlist with
resistance hangs one of its VGND rails from the port through about 10 kOhm
and does not switch. The targets and their results at tt and ss are listed
below, from its run at commit 57b33d5. The side-by-side figures and their
summary are in the companion document paddock-sleep comparison, release 1,
Section 2.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Target
     - Result
   * - iso0_1, every arc no slower than hd lpflow_inputiso0p_1
     - not met: A to X rise is 1.64 times the hd cell's at tt (334 against
       204 ps) and 1.57 times at ss
   * - iso0_1, isolating leakage below hs and2b_1
     - met at A = 0 (3.4 pW at tt), not met at A = 1 (1914 pW, 2.11 times
       at tt and 1.42 times at ss)
   * - iso0_1, isolating leakage within 10 times hd
     - met at A = 0 at tt, not met at A = 1 (280 times at tt, 883 at ss)
   * - slpgen_1, every arc no slower than hd or2b_1
     - not met: A to X rise is 1.12 times at tt and 1.10 times at ss;
       every other arc is faster
   * - th22s_1, every arc no slower than hd and3b_1
     - not met: A to X fall is 2.03 times at tt (481 against 237 ps) and
       1.97 times at ss; only B to X rise at ss is faster
   * - th22s_1, every A and B arc no slower than hd maj3_1 with C at 0
     - not met: A to X rise is 1.13 times at tt (272 against 241 ps) and
       1.09 times at ss; both falls at ss are faster
   * - th22s_1, slept leakage below hs and3b_1 and maj3_1
     - met in every state of A and B: at most 0.0016 and 0.0023 times at
       tt, 0.0032 and 0.0043 times at ss
   * - th22s_1, slept leakage within 10 times hd and3b_1 and maj3_1
     - met in every state: at most 0.21 and 0.45 times at tt (1.41 and
       1.22 pW), 1.95 and 1.62 times at ss
   * - th12s_1, every arc no slower than hd or2_1 and hd o21ba_1
     - not met: A to X fall is 2.32 and 2.82 times at tt (734 against 317
       and 260 ps), B to X fall 2.18 and 2.98 times at ss; every arc is
       slower
   * - th12s_1, slept leakage below hs o21ba_1
     - met in every state of A and B: at most 0.0016 times at tt and
       0.0039 times at ss
   * - th12s_1, slept leakage within 10 times hd or2_1 and o21ba_1
     - met in every state: at most 3.92 and 0.20 times at tt, 2.75 and
       1.49 times at ss
   * - th23s_1, every arc no slower than hd maj3_1
     - not met: A to X fall is 3.51 times at tt (1611 against 459 ps) and
       3.30 times at ss; every arc is slower
   * - th23s_1, slept leakage below hs maj3_1
     - met in every state of A, B and C: at most 0.06 times at tt and
       0.04 times at ss, both with A = B = C = 1
   * - th23s_1, slept leakage within 10 times hd maj3_1
     - met in every state: at most 0.45 times at tt and 3.06 times at ss
   * - lsh_1, every arc no slower than hd lpflow_lsbuf_lh_isowell_tap_1
     - not met: A to X fall is 3.24 times at tt (1733 against 536 ps) and
       3.21 times at ss; the rise is faster

The isolating leakage of iso0_1 at A = 1 is the input inverter's lvt pfet,
off with the full supply across it while A holds AN low. A series hvt
sleep pfet would cost 0.74 um of lvt-to-hvt space and a gate, more than
the cell has. th22s_1 meets both leakage targets with its output header
(Section 3.2), where the drawing compared at commit 5c9dfcf leaked
5269 pW slept at tt. Its A to X fall against hd and3b_1 at tt went from
2.01 times on that drawing to 2.03 times with the header. th12s_1 and
th23s_1 have headers too and meet their leakage targets in every state,
and they miss their delay targets most on the falling edge of X. The
slow rising edges of iso0_1 and slpgen_1 come from the pair of series
pfets that drive X. The hs platform has no Liberty at ss, but its cells
are simulated there on the same bench. One delay, one energy and one
leakage each of iso0_1 and hd lpflow_inputiso0p_1, and one delay of
th22s_1, were checked against separate ngspice runs of the study's own,
all within 1 % (th22s_1's A to X rise at tt is 271.18 ps in its own run
against the Liberty's 271.59 ps).

8. SS controller
================

The SS controller combines the handshakes of N MTNCL pipelines that share
one stage, after Section 4.2 (Selective Sleeping) of the Ph.D. dissertation
on an asynchronous MTNCL MSP430 microcontroller::

    slp(i)  = NOT SEL(i) + slp_in
    Ko_Comb = PROD Ko(i) + SUM TH22(SEL(i), Ko(i))

Release 1 has N = 2 pipelines of W = 1 dual-rail output bit. Each pipeline
has an lsh_1 on sel_l and one on ko_l, a slpgen_1 giving slp(i) from slp_in
and SEL(i), and a th22s_1 giving TH22(SEL(i), Ko(i)) that rst sleeps. Each
output rail passes an lsh_1 and an iso0_1 that slp(i) clamps to NULL. The
product is a sky130_fd_sc_hs__and2_1 and the sum two sky130_fd_sc_hs__or2_1.

8.1 Ports
---------

The ports of the controller are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 8 12 62

   * - Port
     - Dir
     - Domain
     - Function
   * - rst
     - in
     - 1.8 V
     - power-up reset, high until VDDL is stable; sleeps the TH22 terms
   * - slp_in
     - in
     - 1.8 V
     - incoming stage sleep (NULL request), high during power-up
   * - sel_l[N-1:0]
     - in
     - VDDL
     - function select from the shared selecting stage
   * - ko_l[N-1:0]
     - in
     - VDDL
     - each pipeline's completion, 1 = RFD, 0 = RFN
   * - d_t_l, d_f_l[N*W-1:0]
     - in
     - VDDL
     - the pipelines' dual-rail outputs
   * - slp[N-1:0]
     - out
     - 1.8 V
     - per-pipeline sleep, driven into the VDDL domain
   * - ko_comb
     - out
     - 1.8 V
     - combined Ko towards the previous stage
   * - q_t, q_f[N*W-1:0]
     - out
     - 1.8 V
     - the dual-rail outputs, shifted and clamped to NULL while slept
   * - VPWR, VGND, VDDL
     - supply
     -
     - 1.8 V, ground and the pipelines' supply, with VDDL on a met2 pin

Supplies must follow Section 3.5.1: VPWR up before VDDL rises and down
after it, with rst and slp_in high until VDDL is stable.

8.2 Rules for the selecting stage
---------------------------------

The controller cannot enforce two rules of the pipelines' side. First,
sel_l must come from a selecting stage that every pipeline shares and that
slp_in alone sleeps, never any slp(i): a SEL(i) from a stage that slp(i)
sleeps reads 0 after power-up and keeps slp(i) high for ever. Second, each
SEL(i) must return to 0 before Ko of any selected pipeline rises and reach
its new value before Ko of any selected pipeline falls, with all SEL bits
arriving together; otherwise ko_comb signals RFD while a selected pipeline
still holds DATA, or RFN early on wake.

The second rule is a timing requirement of sel_l, decided at the inputs of
th22s_1 after both shifters::

    t(slp_in to sel_l) + t(lsh_1, SEL fall) < t(slpgen_1) + t(slp to ko_l) + t(lsh_1, Ko rise)

The cell terms below come from the Liberty at 0.1 ns input slew, each stage
driving the pins it drives in the controller and slp carrying the 50 fF
sleep fan-out load of the SDC, as printed by ``build/venv/bin/python
doc/studies/sel_timing.py`` at commit b8852da. The Ko rise is that of
pipeline 1, whose shifter drives and2_1's lighter B pin and so gives the
smaller bound. The pipeline's own t(slp to ko_l) is the user's.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 30

   * - Corner
     - slpgen_1 (ns)
     - lsh_1, Ko rise (ns)
     - lsh_1, SEL fall (ns)
     - Bound on t(slp_in to sel_l)
   * - tt_025C_1v80
     - 0.511
     - 0.186
     - 1.710
     - t(slp to ko_l) - 1.012 ns
   * - ss_100C_1v60
     - 0.708
     - 0.258
     - 2.773
     - t(slp to ko_l) - 1.807 ns
   * - ff_n40C_1v95
     - 0.386
     - 0.141
     - 1.121
     - t(slp to ko_l) - 0.594 ns

These bounds hold at the three corners listed. At ss, -40 C the ss bound
fails (Section 8.2.2).

The bound is negative on its own because lsh_1 is slow to fall: its output
falls only after the weak hvt pull-up raises NQ. The SEL fall term at tt
follows from the tt Liberty: SEL drives th22s_1's A (3.69 fF) and
slpgen_1's B_N (4.68 fF), 8.37 fF in all, which lies 0.797 of the way from
2 to 10 fF in lsh_1's cell_fall row at 0.1 ns (1.6161 and 1.7334 ns), so
1.6161 + 0.797 x 0.1173 = 1.710 ns, as the script gives. The and2_1 pin
capacitance comes from the platform's tt Liberty at every corner, because
the platform has no other Liberty.

8.2.1 rst after a SEL or Ko fall
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

rst must fall no sooner than t(lsh_1, fall) after the last fall of any
sel_l or ko_l bit. While such a fall is still inside its shifter, th22s_1
sees SEL(i) and Ko(i) high when its SLEEP is released, and the term rises
until the fall arrives. Ko_Comb passes this pulse on as a false RFD
whenever the product and the other term are low, for example with SEL = 11
and Ko = 10 when sel_l[0] or ko_l[0] falls just before rst. A rising
sel_l or ko_l can't make a pulse, because the term can then only rise.

8.2.2 Ko of two pipelines moving in opposite directions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When ko_l of one pipeline falls while the other's rises, the rising Ko
passes lsh_1 about 1.5 ns sooner at tt. With both ko_l edges together the
shifted Ko read 11 for that time, and with the fall far enough ahead they
read 00. The outcome depends on rst and SEL, as listed below for Ko going
from 10 to 01. The other direction is the mirror image.

.. list-table::
   :header-rows: 1
   :widths: 30 16 18 18 18

   * - State
     - Ko_Comb before and after
     - Through Ko = 11
     - Through Ko = 00
     - Requirement
   * - rst high, any SEL
     - 0 and 0
     - false RFD
     - none
     - least lead
   * - rst low, SEL = 00
     - 0 and 0
     - false RFD
     - none
     - least lead
   * - rst low, SEL = 10 (falling pipeline selected)
     - 1 and 0
     - one fall
     - one fall
     - none
   * - rst low, SEL = 01 (rising pipeline selected)
     - 0 and 1
     - one rise
     - one rise
     - none
   * - rst low, SEL = 11
     - 1 and 1
     - none
     - false RFN
     - most lead

With rst high or SEL = 00 the falling ko_l must lead the rising one by at
least t(lsh_1, Ko fall) - t(lsh_1, Ko rise), so that and2_1 never sees
both Ko high. With rst low and SEL = 11 it must lead by no more than the
same difference, so that the rising Ko reaches th22s_1 no later than the
falling one and the two terms overlap. The least lead is taken at
ss_100C_1v60 and the most lead at ff_n40C_1v95. ss_100C_1v60 is not the
slowest condition for lsh_1's fall. At ss, -40 C the shifter falls slower,
and there both the least lead below and the ss bound of sel_l in Section
8.2 fail, with a false RFD on ko_comb. No rule is stated for that
condition.

The figures below come from the same run of ``sel_timing.py`` at commit
b8852da, with each Ko shifter driving th22s_1's B and its own pin of
and2_1, and the worse of the two pipelines in each column.

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 20 20

   * - Corner
     - lsh_1, Ko fall (ns)
     - rst after the last fall (ns)
     - Least lead (ns)
     - Most lead (ns)
   * - tt_025C_1v80
     - 1.675
     - 1.710
     - 1.489
     - 1.487
   * - ss_100C_1v60
     - 2.722
     - 2.773
     - 2.463
     - 2.460
   * - ff_n40C_1v95
     - 1.097
     - 1.121
     - 0.956
     - 0.954

rst must therefore fall at least 2.773 ns after the last sel_l or ko_l
fall, set by the SEL shifter at ss. The falling ko_l must lead the rising
one by at least 2.463 ns (ss_100C_1v60, failing at ss, -40 C) with rst
high or SEL = 00, and by at most 0.954 ns (ff) with rst low and SEL = 11.

8.3 Supply sequencing
---------------------

VPWR must be up before VDDL rises and must stay up until VDDL has fallen,
with rst and slp_in held high until VDDL is stable. The power_up bench
runs this order, and the vddl_first bench runs the forbidden one with VPWR
switched off. There the off VPWR rail is taken as 1 MOhm and 1 pF to
ground, and every VDDL input follows VDDL as it ramps to its corner value
in 100 ns. VDDL then back-powers VPWR through the input pfets of the eight
lsh_1, whose sources are on VDDL and whose bodies are on VPWR. The figures
below are from the spec check of ``signoff run signoff/ss_ctrl.toml`` on
the routed controller in the clean-clone CI run of commit ac72fae.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
   * - VPWR reached, VDDL first (V)
     - 0.49
     - 0.53
     - 0.48
   * - VDDL current settled, VDDL first (uA)
     - 1.35
     - 1.13
     - 1.52
   * - VDDL peak current while it ramps, VPWR first (uA)
     - 0.41
     - 0.34
     - 0.58

VPWR rises to about 40 % of VDDL, so the forbidden order does back-power
the 1.8 V domain, and the case stands as a listed miss of the library.

8.4 Benches
-----------

The controller's benches run on the netlist that signoff extracts, with
wiring resistance and capacitance, from the routed GDS. Every q rail is
loaded with 10 fF, each slp with 50 fF and ko_comb with 10 fF. VDDL is
1.2 V at tt, 1.08 V at ss and 1.32 V at ff. The benches and their bounds
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Bench
     - Stimulus
     - Figure and bound
   * - null_path
     - Six phases of 10 ns. Both pipelines are slept through slp_in, then
       awake, then pipeline 0 alone is slept by sel_l[0] low, and the three
       phases are repeated with pipeline 1 slept alone by sel_l[1] low. SEL
       is 11 outside the lone phases. The rails of both pipelines are at
       DATA0 for the first three phases and at DATA1 (through NULL, while
       both are slept) for the last three
     - every q rail of a slept pipeline under 10 % of VPWR, and every q
       rail of an awake pipeline within 10 % of its DATA value, each 5 ns
       after the last slp_in or sel_l edge
   * - power_up
     - VPWR ramped in 10 ns, then VDDL in 100 ns, with rst and slp_in
       following VPWR and every VDDL input following VDDL, so that the
       pipeline shows q_t = q_f = 1
     - highest q rail under 10 % of VPWR throughout, and the VDDL current
       recorded
   * - sleep_fanout
     - SEL = 11, slp_in steps up and down with a 0.03 ns slew
     - slp_in to each slp, both edges, at most 1.2 times the Liberty path
       sum
   * - ko_path
     - SEL = 11, each ko_l steps up and down in turn with a 0.03 ns slew,
       the other low
     - ko_l to ko_comb, both edges, at most 1.2 times the Liberty path sum
   * - slept_leakage
     - slp_in high, SEL = 00, the pipeline rails at NULL and ko_l high
     - VPWR and VDDL power, recorded
   * - vddl_first
     - see Section 8.3
     - VPWR voltage and VDDL current, recorded

The Liberty path sums are computed after each run by
``benches/path_ratio.py`` with ``paddock.paths``. It sums the delay tables
of our Liberty and of the platform gates' Liberty of the same corner along
the path, at the input slew the bench measured, and adds to each stage's
load the extracted capacitance of the net it drives, coupling counted as
to ground. The sleep path is slpgen_1 from A, loaded by the 50 fF of the
bench and the SLEEP pins of the pipeline's two iso0_1. The Ko path is lsh_1,
th22s_1 from B, the or2_1 of the TH22 sum and the or2_1 that drives
ko_comb. The tests of the script check the slpgen_1 sum against a bilinear
interpolation of the tt tables written out in the test (0.524 ns rising
and 0.576 ns falling at 0.03 ns and 59.88 fF).

The results below were printed by the spec check of ``signoff run
signoff/ss_ctrl.toml`` in ``make signoff`` on the routed controller, in
the clean-clone CI run of commit ac72fae.

.. list-table::
   :header-rows: 1
   :widths: 28 16 18 18 20

   * - Figure
     - tt_025C_1v80
     - ss_100C_1v60
     - ff_n40C_1v95
     - Bound
   * - null_path, slept q / VPWR
     - 0.0071
     - 0.0078
     - 0.0062
     - at most 0.1
   * - null_path, awake error / VPWR
     - 0.00003
     - 0.00017
     - 0.00002
     - at most 0.1
   * - power_up, highest q / VPWR
     - 0.062
     - 0.070
     - 0.057
     - at most 0.1
   * - sleep_fanout, delay / sum
     - 0.980
     - 0.982
     - 0.982
     - at most 1.2
   * - ko_path, delay / sum
     - 1.070
     - 1.046
     - 1.095
     - at most 1.2
   * - slept_leakage (nW)
     - 47.7
     - 147.1
     - 15.3
     - recorded

The Ko path meets its bound at every corner. The rising edge is the
worst, and its sums fall about 0.04 ns short of the measured delay
(0.610 against 0.653 ns at tt for ko_l(0), 0.437 against 0.478 ns at ff
for ko_l(1)). At commit 5b45d7e, with th22s_1 of its first drawing, the
same bench gave 1.039, 1.044 and 1.076.

The sleep path meets its bound at every corner, ff included. There
slp[0] and slp[1] carry 58.7 and 59.4 fF, made of the bench's 50 fF, the
two iso0_1 SLEEP pins (2.48 fF each) and 3.72 and 4.42 fF of extracted
wire, summed from the run's netlist with the functions of
``benches/path_ratio.py``. That lies within slpgen_1's max_capacitance
and the edge of its tables at 60 fF, by 0.6 fF on slp[1]. Earlier
routings of the controller put 60.03 fF on slp(i) at ff, past that edge,
so no sum could be taken there. A longer slp route can cross the edge
again, and release 2's aobuf_4 is the always-on buffer for larger
fan-outs.

Slept leakage is drawn almost wholly from VPWR (26.5 nA of the 47.7 nW at
tt), while VDDL gives 0.03 nA.
