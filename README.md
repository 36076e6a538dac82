# paddock-sleep

paddock-sleep is a SKY130 standard-cell library for the Selective Sleeping
(SS) control block of MTNCL pipelines. Its cells sit in 3.33 um rows that abut
the sky130hs platform cells, so the controller can be placed and routed with
the platform's own gates. Every layout is generated in Python from klayout.db
PCells (one per device stack and one per cell), with device sizes read from a
hand-written schematic. The cells are signed off with the `signoff` command.

## 1. Commands

The two commands below do all of the set-up. Each makes a Python virtual
environment in build/venv on first use and installs the package and its test
dependencies into it.

| command | what it does |
|---|---|
| `make` | builds every view from source (GDS, LEF, extracted netlists, Liberty, Verilog), places and routes the testbed and the controller, and runs `signoff run` on signoff/paddock.toml and signoff/ss_ctrl.toml, then prints signoff/pending |
| `make test` | runs the unit tests with pytest |

`make update-views` copies the rebuilt LEF, Liberty and Verilog into views/
after a change to a layout or to the characteriser. The [[rebuilt]] checks
of the sign-off fail while they differ. `make -j8 models` spreads the
24 characterisation runs (six cells and two platform gates at three
corners) over eight cores. With `taskset -c 0-3 make -j4 models` on four
cores it took 10 min 39 s at commit 2312378, most of it th23s_1's three
runs of 273 to 286 s each. The flow targets (`make -j2 testbed controller`)
take -j too, and CI runs them with -j2 from a clean tree. The flow's own
stages still run one at a time, each on every core.

## 2. Tools

The tools below must be on the machine. They are not installed by the
project. `.ci/run` installs make, patch, rsync and python3-venv from Debian's
packages.

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: drc, abutment, lvs, pex, lef, original, logic, liberty, arcs, spec, routed |
| Magic, Netgen, KLayout | called by `signoff`; Netgen also by tests/test_schematic.py |
| ngspice | called by `signoff`, by the characteriser, by benches/lsh_floor.py and by their tests |
| OpenROAD-flow-scripts ($FLOW_HOME), OpenROAD, Yosys | place and route of the blocks; Yosys also flattens their netlists |
| Icarus Verilog | the controller's model test, through cocotb |
| Python 3.10 or later | the generators, from PyPI: klayout 0.30.12, and pytest and cocotb 2.1.0 for the tests |

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failing item stands in signoff/pending with its reason, and no
release is cut while that list holds a row.

## 3. Folders

The repository is laid out as follows.

| path | holds |
|---|---|
| paddock/ | the Python package: row template, kit layers, drawing rules, kit models, stack PCell, cell PCell base, threshold gate generator and its router, GDS reading, LEF writer and macro size reader, template and contact readback, pin-access counter, characteriser, platform gate descriptions, Liberty and Verilog writers, Liberty reader, path sums, the platform comparison, the list tables of the generated documents, and the commit naming and extraction set-up of the studies |
| cells/CELL/ | each cell's PCell (CELL.py) and schematic (CELL.spice) |
| views/lef/ | committed LEF views, written by paddock.lef |
| views/lib/ | committed Liberty at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95, written by paddock.liberty |
| views/verilog/ | committed Verilog models, written by paddock.verilog from the tt Liberty |
| benches/ | the project's own benches that the sign-off runs |
| block/ss_ctrl/ | the SS controller's structural Verilog, its Python model and models of the two platform gates |
| block/testbed/ | the testbed block of the routed check: netlist, flow configuration and SDC |
| block/flow/ | flow scripts shared by the blocks: platform copy, flattening, freeze, lsh column, power grid, VDDL strap, project checks |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, tests/cases/ (own inputs), tests/fixtures/ (files from elsewhere), tests/faults/ (deliberate test bugs for the [[fault]] entries). tests/test_platform.py reads the sky130hs platform's GDS under $FLOW_HOME and fails where it is missing |
| doc/ | datasheet.rst, design_review.rst, comparison.rst (overheads against the dissertation and the cells against the kit), cell_figures.py and the cell_figures.rst it writes for the datasheet, and doc/studies/ with the scripts that made their figures |
| .ci/run | the CI script |

## 4. Cells

The cells built so far are listed below with their widths. The rule count
is the width counted from the device rules, which is the width to beat.
doc/datasheet.rst describes each cell, its devices and its pin access.

| cell | function | drawn width | rule count |
|---|---|---|---|
| iso0_1 | X = A, forced to 0 while SLEEP | 6 sites (2.88 um) | 6 sites |
| slpgen_1 | X = A + NOT B_N | 6 sites (2.88 um) | 6 sites |
| th22s_1 | X = A B, forced to 0 while SLEEP | 14 sites (6.72 um) | 13 sites |
| lsh_1 | X = A, A in the VDDL domain | 12 sites (5.76 um) | 12 sites |
| th12s_1 | X = A + B, forced to 0 while SLEEP | 14 sites (6.72 um) | 12 sites |
| th23s_1 | X = A B + A C + B C, forced to 0 while SLEEP | 20 sites (9.60 um) | 16 sites |

The threshold gates are counted as two diffusion strips per side, the
output inverter with its header in fingers of 0.94 um (three for
th22s_1's 2.82 um header, two for the 1.88 um headers of th12s_1 and
th23s_1) and the gate's column order from the generator's search, with
contacted nodes at 0.28 um, uncontacted ones at poly.2, the gaps of
lvtn.3b, lvtn.9 and hvtp.4 between thresholds, a 0.27 um break and
0.135 um of diffusion margin at each cell edge. Counted the same way without the header,
th22s_1 comes to the 9 sites of its first drawing.

### 4.1 Threshold gates

The threshold gates are drawn by one generator, paddock/mtncl.py. A
gate's PCell names its pins, its Liberty function and its set function
as a series-parallel expression of its inputs (`A&B` for th22s_1,
`A|B` for th12s_1 and `A&B|C&(A|B)` for th23s_1). The generator finds
every device of the schematic by the nets that it joins, not by its
name: the SLEEP inverter, the output inverter with its header gated by
SLEEP, the sleep nfet and the sleep pull-up gated by SB, and the set
and hold-0 networks between them. The set network must reduce to the
function and the hold-0 network to its dual, in any series order. An
empty or garbled function, a pin that is no input of the schematic, a
missing or extra device, a network of another function and a device of
the wrong model are each refused with a one-line message, and no GDS is
written.

The set and hold-0 networks share one column order, so that each
input's poly runs from the n strip to the p strip. The order is found
by a search over the columns that follows an Euler path on each side
and breaks the diffusion only where no path goes on. Orders with the
fewest breaks are tried narrowest first. The output inverter and the
header sit in their own strips on the left, and a header wider than the
output pfet is folded into fingers of the output pfet's width.

The nets are routed by paddock/route.py on li1, over a grid of the
contact columns, the gate columns, the li1 and met1 tracks and the
clearances around every drawn shape, with poly contacts in the two
channel rows. A wire may not take the last free contact site of a gate
that another net must still reach. A net that li1 can't route takes a
met1 jumper on a met1 track, one in each path at most, and a header of
two or more fingers joins its h nodes on met1 over the strip, because
the channel below is needed by Z and SLEEP. When the SLEEP inverter is
the first gate column, its poly joins the header's poly bar. The
routed plan is checked for shapes of two nets that touch on one layer,
for li1, poly, met1 and mcon width and space, and for two access points
on every pin, before it is drawn.

A pin is reached on li1 where it can, and only on a piece of li1 that
holds two access points clear of the met1 and mcons drawn so far. The
two points are then kept free of every later met1 wire and mcon, the
pin's own net included, because `paddock.pin_access` counts a point
under any met1 as blocked.

A gate whose nets need more room than the least column gaps leave
states a spread (SPREAD in its PCell), which is added to every gap
between its gate columns. The search then tries spreads from that value
up in 0.1 um steps to 0.3 um, each over the four narrowest column
orders and six offsets of the gate block. An added gap of 0.05 um or more
between two 0.35 um gates lets a li1 wire pass over the gate between
their contacted nodes.

The three gates draw as listed below, as the generator's plan gave
them for the tree of commit ac72fae, with the offset of the gate block
that the search took. At commit dcc86c9,
building the three cells in parallel on four cores, th12s_1 took 21 s
and th23s_1 44 s.

| cell | spread | block offset | column order (n side) | nets partly on met1 |
|---|---|---|---|---|
| th22s_1 | 0 | 0.40 um | Z [B] m1 [A] m2 [SB] VGND [SLEEP] SB | h, Z, SB, SLEEP |
| th12s_1 | 0.2 um | 0.16 um | SB [SLEEP] VGND [SB] m [B] Z [A] m | h, Z, m, B |
| th23s_1 | 0.3 um | 0.08 um | SB [SLEEP] VGND [SB] m [A] n2 [C] Z [A] n1 [B] m [B] n2 | h, Z, m, n2, p1, A |

In th12s_1 and th23s_1 the set network leaves m on both sides of a Z
node, so m always crosses Z on met1 over the n strip. No spread under
0.2 um routes th12s_1, and none under 0.3 um routes th23s_1, which is
most of the width over their rule counts.

The generator takes each device's model, width and length from the cell's
schematic and draws the threshold layer over each gate from its model
(lvtn for the _lvt devices, hvtp for pfet_01v8_hvt, none for nfet_01v8 and
pfet_01v8), spacing gates of different thresholds by lvtn.3b, hvtp.4 and
lvtn.9. It refuses any other model, a size at or below zero or under the
model's least size in libs.tech/combined, a threshold layer closer than
0.19 um to the row's edge, and a cell with no cells/CELL folder, each with a
one-line message and no GDS. Every contacted diffusion column holds as
many licons as fit with licon.5c's enclosure at both ends, and each rail
holds one mcon per site on the li1 tracks, as the platform's cells do. The
readback counts both, and a diffusion node at the end of a strip, or one
that holds any licon, must hold a full column.

Each stack is checked against the schematic as it is placed. Neighbouring
devices must share the net of the diffusion between them, an uncontacted
node may join only the two gates beside it, and the li1 strips of every net
but the rail's keep li.3 from the rail. A device wider than the cell's plan
takes in one finger is folded into the least number of equal fingers, and
a width whose fingers would fall off the 5 nm grid or under the model's
least width is refused. lsh_1 takes pull-up fingers up to 0.465 um, where
the met1 pad of Q's contact above them keeps m1.2 from the VPWR rail, and
draws both pull-ups in one finger or both in two. A device that the layout
draws and the schematic lacks stops the build with the cell and the device
named.

`make views` also runs `python -m paddock.pin_access`, which counts the
on-grid met1 access points of every signal pin and fails a cell whose worst
pin has fewer than two.

`benches/lsh_floor.py` is the bench lsh_floor that the sign-off runs on the
extracted lsh_1 at each corner. It steps VDDL down from the corner's value
in 10 mV steps and stops at the first step at which lsh_1 no longer
switches both ways. The last step that passed is the floor, which the
locked rows lsh_floor_tt and lsh_floor_ss bound. VPWR must be up before VDDL rises and stay up until
VDDL has fallen (doc/datasheet.rst, Section 3.5.1).

The sign-off extracts wire and contact resistance (`parasitics = "rc"`).

## 5. Characterisation

`python -m paddock.char CELL CORNER` characterises one cell at one corner
on the netlist that `signoff extract` writes (build/extracted/), in one
ngspice process with one thread and its own run folder under build/char/.
It uses libs.tech/combined, a straight input ramp, 50 % delay thresholds
and 20 to 80 % slews. Each arc is probed at slew 0.1 ns and load 10 fF in
every side state that lets its pin move the output, and the slowest state
of each output edge is swept over 5 x 5 points (slews 0.01 to 1 ns, loads
0.5 to 60 fF). The same run gives pin capacitance from the charge over the
swing, the energy of each edge less leakage and the load's CV2, the energy
of input pulses that leave the outputs still, and the leakage of every
input state at gmin 1e-15 S, counting every source. lsh_1 is run with VDDL
from the corner's parameter and A driven from 0 to VDDL.

The corners are read from signoff/paddock.limits.toml and
signoff/ss_ctrl.limits.toml together, and a corner named in both must have
the same values in both. ff_n40C_1v95 comes from the controller's file
only, because the locked limits hold tt and ss. Its Liberty is built and
committed like the other two, and signoff/paddock.toml lists it as a third
corner with its values copied from the controller's file. The Verilog
models keep the delays of tt.

`make models` also characterises the two platform gates that the
controller uses (sky130_fd_sc_hs__and2_1 and sky130_fd_sc_hs__or2_1) at the
three corners into build/lib/platform_CORNER.lib. These files are not
committed. The runs use the netlists that `signoff extract
signoff/platform_gates.toml` writes into build/extracted/platform/, with
the wire resistance and capacitance of the platform's layouts, each matched
against its kit netlist in tests/fixtures/kit/. signoff/platform_gates.toml
serves that extraction only and is never given to `signoff run`, because a
platform logic cell must not be judged as a library cell. A missing kit
netlist, platform GDS or platform Liberty stops `make models` with the
file named. The gates' descriptions are in paddock/platform_cells.py.

The platform ships a Liberty at tt only. After the build,
`python -m paddock.libcompare` compares our tt delays and output slews of
both gates with it at slew 0.1 ns and 10 fF, for every arc and output edge,
and fails `make models` where one differs by more than 25 %. The platform's
files are read under $FLOW_HOME, so `make models` fails where it is not
set. The delays below were printed by that comparison in `make -j4 models`
on the tree of commit 5b45d7e.

| gate | arc | rise delay, ours and platform | fall delay, ours and platform |
|---|---|---|---|
| and2_1 | A to X | 137 and 118 ps (+16 %) | 130 and 124 ps (+5 %) |
| and2_1 | B to X | 137 and 119 ps (+15 %) | 140 and 131 ps (+7 %) |
| or2_1 | A to X | 132 and 125 ps (+6 %) | 181 and 170 ps (+7 %) |
| or2_1 | B to X | 126 and 119 ps (+5 %) | 169 and 155 ps (+9 %) |

With their wiring the gates come out 5 to 16 % slower than the platform's
Liberty, where the schematic netlists gave 11 to 19 % faster at commit
cbe8b0f. The output slews lie 6 to 23 % over the platform's, the
furthest being and2_1's rise. They are compared because and2_1's rise and
fall delays are too close for swapped edges to show in the delays alone.

`build/venv/bin/python doc/studies/kit_comparison.py` compares the six
cells with the kit's nearest hd and hs cells and writes
doc/studies/kit_comparison.rst, which names the commit it ran at. It needs
`make models` first, for the extracted netlists of our cells. It runs
`signoff extract` on the hd cells with signoff/kit_hd.toml and on the hs
cells with signoff/platform_gates.toml, then paddock.char on both at tt and
ss. Our cells and both kit families are extracted with wire resistance and
capacitance. signoff extract keeps only the capacitance of a kit cell that
its configuration does not list, so signoff/kit_hd.toml lists every hd cell
of the study. Like signoff/platform_gates.toml, it serves that extraction
only and is never given to `signoff run`. The one exception is the hd
level shifter, which is extracted with capacitance only. Its netlist with
resistance hangs one of its two VGND rails from the port through about
10 kOhm, and its output then never switches. The study fails on a kit
netlist without a resistor unless its configuration asks for capacitance
only. It is not part of CI. At commit 5c9dfcf it took 391 seconds with
`--jobs 4` on 6 cores shared with other runs. `--cells th12s_1 th23s_1`
runs only the pairs of the named cells and writes its document to
build/study/kit/kit_comparison.rst. On the tree of f1dea3a that run took
9 min 36 s with `--jobs 2` on four cores shared with `make test`, and its
document step failed on a name clash in the script, since mended.

`build/venv/bin/python doc/studies/header_study.py --jobs 4` compares
output headers of th22s_1 (1.88, 2.82 and 3.76 um by default, `--widths`
for others) with the first drawing, the layout and schematic of commit
b28246a, which it unpacks from git under build/study/header/. Every
candidate is built by paddock.build, extracted by `signoff extract` with
wire resistance and capacitance and characterised by paddock.char at tt and
ss. The study writes doc/studies/header_study.rst and chooses the
narrowest header whose A to X rise at tt lies within 15 % of the first
drawing's. `--schematic-only` characterises the schematics without layout
and only prints the figures. It is not part of CI. At commit f94cef2,
with th22s_1 drawn by the MTNCL gate generator and `--widths 1.88 2.82
3.76 4.70`, it chose the 2.82 um header (A to X rise +14.4 % at tt) and
took 457 seconds with `--jobs 4` on 8 cores shared with other runs.

`python -m paddock.paths` sums a path's delays over one or more Liberty
files (`--lib` given once for each), so a path can run through our cells
and the platform gates. A cell found in more than one of the files is an
error.

## 6. Blocks

block/ss_ctrl/ss_ctrl.v is the release-1 SS controller (N = 2, W = 1) in
structural Verilog, with 8 lsh_1, 4 iso0_1, 2 slpgen_1, 2 th22s_1, one
sky130_fd_sc_hs__and2_1 and two sky130_fd_sc_hs__or2_1. tests/test_ss_ctrl.py
runs it in Icarus through cocotb, with the cell models of views/verilog,
against block/ss_ctrl/model.py: every SEL, Ko and slp_in combination once
with rst low, then the 32 reset cases, each compared after 20 ns.

The testbed is placed and routed by OpenROAD-flow-scripts (`make testbed`)
on a copy of the sky130hs platform in build/platform/, whose .lyt takes the
sky130hd platform's LEF/DEF section so that routing streams to the kit's
layers. The netlist is flattened by Yosys but not synthesised, every
instance and net is set dont_touch before the floorplan, and the instances
are thawed only for the power grid. The lsh cells are fixed in one column
from the bottom row before placement, their VDDL strap runs on met2 to a
block pin on the die's lower edge, and the met4 stripes keep clear of it.
`python block/flow/checks.py` then holds the routed block to the allowed
masters, the lsh column and its strap, zero detailed-routing violations and
routing on the kit's layers. The testbed's figures from `make testbed` on
the commit that added it, and from `taskset -c 0-3 make -j2 testbed` at
commit f1dea3a with th12s_1 and th23s_1 added, are listed below.

| figure | testbed, first | testbed, f1dea3a |
|---|---|---|
| die, core | 28.32 x 33.30 um, 18.72 x 19.98 um (39 sites by 6 rows) | 38.40 x 39.96 um, 28.80 x 26.64 um (60 sites by 8 rows) |
| cells | 16 library cells (4 of each), 4 taps, 29 fill cells | 24 library cells (4 of each), 10 taps, 48 fill cells |
| utilisation | 60 % (224 um2 of cells) | 62 % (476 um2 of cells) |
| detailed routing | 0 violations | 0 violations |
| flow time | 98 s for `make testbed` on 8 cores, 57 s of it in the flow's stages | 121 s on 4 cores |

The routed check of `signoff run signoff/paddock.toml` passed on it, with
DRC by Magic and KLayout and LVS of 128 devices.

The controller goes through the same flow and checks (`make controller`),
with its core sized from its column of 8 lsh_1, which sets 8 rows, and from
two met4 stripe pairs across its width. block/flow/pins.py then copies the
routed GDS's block pins from the pin datatype (16) to the drawing datatype
(20), block/flow/schematic.py writes the block's LVS schematic from the
routed netlist with the library schematics and the kit netlists of
tests/fixtures/kit/ (copied unchanged from the SkyWater sky130_fd_sc_hs
library, Apache-2.0), block/ss_ctrl/routed_test.py runs the model test
again on the routed netlist, and block/ss_ctrl/routed_sequences.py runs the
SEL loop test and the SEL and Ko order test of the design review (Section 3,
Cases of the second review) on it with the Liberty delays of each cell,
together with a hazard test of the rst and ko_l rules in Section 8.2 of the
datasheet. The hazard test drives the ports directly in 28 cases: rst
falling 0.5 ns and 3.0 ns after a sel_l or ko_l fall, and one ko_l falling
as the other rises, together or with the fall 3.0 ns ahead, with rst high
and with each SEL at rst low, all for both pipelines. Every case must give
the Ko_Comb edges that the path sums of the cell delays give, with a pulse
only where a rule is broken. `make test` runs the same three tests on the
block's Verilog. `signoff run signoff/ss_ctrl.toml` judges the
routed block as one drawn cell. The controller's figures from `make
controller` on the commit that added it are listed below.

| figure | ss_ctrl |
|---|---|
| die, core | 26.88 x 39.96 um, 17.28 x 26.64 um (36 sites by 8 rows) |
| cells | 19 (8 lsh_1, 4 iso0_1, 2 slpgen_1, 2 th22s_1, and2_1, 2 or2_1), 5 taps, 32 fill cells |
| utilisation | 60 % (275 um2 of cells) |
| detailed routing | 0 violations |
| model test on the routed netlist | 64 cases, 64 match the model |
| `signoff run signoff/ss_ctrl.toml` | drc, lvs (154 devices, 20 ports) and pex (126 fF, 1196 resistors) pass |
| flow time, 8 cores | 108 s for `make controller`, 62 s of it in the flow's stages |

`signoff run signoff/ss_ctrl.toml` also runs the controller's benches
(benches/null_path.sp, power_up.sp, sleep_fanout.sp, ko_path.sp,
slept_leakage.sp and vddl_first.sp) on its extracted netlist at tt, ss and
ff, and plants two faults, each of which must fail null_path. The fault
one_rail_unclamped rebuilds the block with one false rail unclamped, and
both_clamps_on_slp0 puts the clamps of both pipelines on slp[0], which the
bench shows only in its phases with one pipeline slept alone. `make test`
runs the bench on a behavioural stand-in of the block
(tests/test_null_path.py). benches/path_ratio.py gives sleep_fanout and
ko_path their bound, the Liberty path sum with the extracted wiring of each
net. The results per corner are in Section 8.4 of the datasheet.
On the controller placed and routed again at commit f1dea3a, slp(0) and
slp(1) carry 58.7 and 59.4 fF at ff, under slpgen_1's 60 fF, so
sleep_fanout's sum is taken at every corner (ratio 0.982 at ff).
vddl_first shows back-powering, which is listed in signoff/pending.

block/ss_ctrl/routed_sequences.py, added by the next commit, was run on the
routed netlist of that run. It printed PASS for both loops and all 16 order
cases, with the false RFD 0.557 ns and 3.557 ns wide and the early RFN
0.479 ns and 1.479 ns wide where the rule is broken.

`make controller` at commit 5abbbbb ran it with the hazard cases on a new
routed netlist and printed PASS for both loops, the 16 order cases and the
28 hazard cases. Where a rule was broken, the false RFD after rst was
1.269 ns wide for a SEL fall and 1.191 ns for a Ko fall, that of the Ko
step 1.515 ns, and the false RFN with SEL = 11 1.321 ns, as the path sums
give.

## 7. CI time

The times below are from `.ci/run` on a clean clone with an empty HOME.
Commits b934f6a (the cells and their characterisation), cbe8b0f (three
corners, both blocks placed and routed, the controller's benches and its
fault) and 2c2f50c (the floor sweep, folding and the caught lsh fault)
were run on 8 cores. Commits b934f6a, a01ec41 (2c2f50c with its tests
regrouped and one PCell library per process) and 8544a39 (the platform
gates on their extracted layouts, the null_path phases with one pipeline
slept and the second controller fault, the hazard cases and the flow under
-j2) and ac72fae (th22s_1 redrawn with its header on the gate
generator, th12s_1 and th23s_1 added) were also run held to 2 cores with
`taskset -c 0,1`. While 8544a39 and ac72fae ran, other builds kept the
machine's six other cores busy. The plan's budget is 39 minutes on 2
cores for release 1 and 60 minutes for release 2, whose lines are given
in the last column after those of release 1.

| step | b934f6a, 8 cores | b934f6a, 2 cores | cbe8b0f, 8 cores | 2c2f50c, 8 cores | a01ec41, 2 cores | 8544a39, 2 cores | ac72fae, 2 cores | budget line of the plan |
|---|---|---|---|---|---|---|---|---|
| packages (apt) | 5 s | 5 s | 4 s | 6 s | 6 s | 5 s | 5 s | install and unit tests, 5 min (release 2: 5 min) |
| unit tests, with the venv set-up | 22 s | 23 s | 44 s | 58 s | 71 s | 85 s | 346 s | install and unit tests, 5 min (release 2: 5 min) |
| views (GDS, LEF, readback, pin access) | 4 s | 3 s | 4 s | 3 s | 4 s | 3 s | 86 s | cells, LEF, extraction, 2 min (release 2: 3 min) |
| characterisation (`make -j models`, extraction included) | 71 s | 165 s | 117 s | 87 s | 294 s | 308 s | 1052 s | characterisation, 4 min (release 2: 12 min) |
| testbed flow | | | 113 s | 93 s | 118 s | 101 s | 111 s | testbed and controller place and route, 4 min (release 2: 6 min) |
| controller flow, with its model and sequence tests on the routed netlist | | | 137 s | 101 s | 113 s | 95 s | 95 s | testbed and controller place and route, 4 min, and model tests, 1 min (release 2: 6 and 2 min) |
| `signoff run` of the library (b934f6a) and of both configurations (the others) | 24 s | 46 s | 286 s | 270 s | 455 s | 534 s | 468 s | signoff run, library, 15 min, and controller, 8 min (release 2: 22 and 10 min) |
| sum of the steps | 126 s | 242 s | 705 s | 618 s | 1061 s | 1131 s | 2163 s | total, 39 min (release 2: 60 min) |

On 2 cores at a01ec41 characterisation ran over its 4-minute line by 54 s,
which signoff/pending lists. Of its 18 runs, the three of th22s_1 took 55
to 62 s each and the others 18 to 29 s. Of the sign-off step, the
controller's benches took 199 s and its fault one_rail_unclamped 194 s, as
the two checks reported.

On 2 cores at 8544a39 characterisation took 308 s, over its 4-minute line
by 68 s, with th22s_1 at 54 to 64 s a corner, the other library cells at
18 to 27 s and the two platform gates, now on their extracted netlists
with wire resistance, at 25 to 31 s. The controller's sign-off took 488 s
of the step, over its 8-minute line by 8 s: its benches took 226 s, and
its two faults, each of which places and routes the block again, 244 s.
Both overruns are listed in signoff/pending. The flow steps ran with -j2
from a clean tree. An earlier 2-core run of this work at b28246a, with
the machine more heavily loaded, took 1339 s, 368 s of it in
characterisation and 572 s in the controller's sign-off.

On 2 cores at ac72fae the whole run took 2163 s, under both totals.
Characterisation took 1052 s for 24 runs, over the 4-minute line of
release 1 and the 12-minute line of release 2: th23s_1 took 253 to 306 s
a corner, th12s_1 94 to 110 s, th22s_1 with its header 81 to 96 s, and
the other nine runs of library cells and six of platform gates 24 to
36 s. The unit tests took 346 s, over their 5-minute line, because the
generator's tests build the three threshold gates several times. Both
overruns are listed in signoff/pending. The library's sign-off took
236 s and the controller's 398 s (benches 174 s, its two faults 211 s),
within their lines.

At cbe8b0f the sign-off step holds the controller's six benches at three
corners and the fault one_rail_unclamped, whose rebuild of the block took
158 s of it. Characterisation runs 18 ngspice runs there, against 8 at
b934f6a.

Each characterisation run printed its own time in the 2-core run of
b934f6a, listed below. th22s_1 takes longest because it has three arcs and
eight leakage states.

| cell | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| iso0_1 | 27 s | 25 s |
| slpgen_1 | 28 s | 30 s |
| th22s_1 | 67 s | 65 s |
| lsh_1 | 21 s | 25 s |
