===========================
paddock-sleep design review
===========================

1. Design
=========

The SS controller combines the handshakes of N MTNCL pipelines that share
one stage. Each pipeline i is slept by slp(i), and the stage reports
Ko_Comb to the previous stage, as given in Section 4.2 (Selective Sleeping)
of the Ph.D. dissertation on an asynchronous MTNCL MSP430 microcontroller,
benchmarked against the synchronous openMSP430.

::

    slp(i)  = NOT SEL(i) + slp_in
    Ko_Comb = PROD Ko(i) + SUM TH22(SEL(i), Ko(i))

Ko(i) = 1 is RFD and 0 is RFN. Bit vectors list pipeline 0 first, so
SEL = 10 selects pipeline 0 only. The TH22 terms are th22s_1 gates without
hysteresis.

1.1 Build state
---------------

The parts of the library built so far are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Part
     - State
   * - row template
     - built, with the template readback test
   * - device-stack PCells
     - built, folding a device wider than the cell's plan takes into
       fingers, with each stack's device order checked against the
       schematic's nets
   * - iso0_1, slpgen_1
     - built, 6 sites (2.88 um) as read back by ``python -m
       paddock.readback``, 9.59 um2 as the area figure of ``signoff run
       signoff/paddock.toml``. The drc, abutment, lvs, pex, lef and original
       checks of that run pass for both.
   * - MTNCL gate generator
     - built (paddock/mtncl.py and paddock/route.py). It draws a gate from
       its set function and its schematic, with a pfet_01v8_hvt header
       under SLEEP in series with the output pfet, and refuses a function
       or a schematic that does not match with a one-line message
   * - th22s_1
     - redrawn on the generator with a 2.82 um header in three fingers, 14
       sites (6.72 um) against the 13 counted with that header, 22.38 um2.
       Its slept leakage at tt is 1.22 to 1.41 pW in the Liberty of commit
       14a1413, against 5269 pW for the first drawing. The drawn, models
       and routed checks of ``signoff run signoff/paddock.toml`` pass.
   * - th12s_1, th23s_1
     - built on the generator, 14 sites (6.72 um) against 12 counted and
       20 sites (9.60 um) against 16, with Liberty at tt, ss and ff and
       four instances each in the testbed. Every check of ``signoff run
       signoff/paddock.toml`` passes for both.
   * - pin-access counter
     - built, with the fault "single access point"
   * - lsh_1
     - built, 12 sites (5.76 um) as counted, 19.18 um2. The drawn checks
       pass, and its VDDL floor is 0.73 V at tt and 0.87 V at ss, under the
       0.80 V and 0.90 V limits, in the CI run of commit 2c2f50c. In the same
       run the faults "lsh pull-up too strong" at tt and ss were caught, with
       the pull-ups widened to 0.84 um in two fingers.
   * - characteriser, Liberty
     - built, at tt, ss and ff
   * - SS controller, testbed, place-and-route flow
     - built for release 1 (N = 2)
   * - block benches, faults
     - built for release 1, with the misses listed in signoff/pending

2. Findings of the plan's review
================================

Each finding of the plan's review, made before design work, is listed below
with its severity, the fix or the reason for none, and the test or run that
covers it. The last column states whether that test or run is built.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 28 20 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - A core sized from 50 % utilisation is 5 rows high, but a column of
       8 lsh_1 needs 8 rows and the met4 supply straps need a core at
       least 28.7 um wide. The platform PDN script does not connect VDDL.
     - high
     - The core is sized from the lsh columns and the power grid. The block
       has its own PDN script that connects VDDL and keeps the VDDL straps
       clear of met4 supply stripes. Utilisation is reported.
     - floorplan test, place and route of both blocks in CI
     - Built. The controller's core is 8 rows for its column of 8 lsh_1,
       block/flow/vddl.tcl and pdn.tcl connect VDDL and keep the met4
       stripes clear of the VDDL straps, and both blocks are placed and
       routed in CI at 60 % utilisation. No separate floorplan test is
       written.
   * - 2
     - Platform gates (and2_1, or2_1) named as cells of the library
       configuration are simulated and looked up in a Liberty that lacks
       them, and the run fails.
     - high
     - The library's routed check uses a testbed of library cells, tap and
       fill only. The controller is judged by a separate analog configuration,
       whose schematic includes the kit netlists.
     - ``signoff run`` of the library and of the controller in CI
     - The library configuration names only iso0_1 and slpgen_1 as cells.
       Testbed, controller configuration and CI are not built yet.
   * - 3
     - The first width goals were below what the contacted-gate pitch, the
       lvt spacing rules (lvtn.3b, lvtn.9) and the diffusion edge margin
       allow.
     - high
     - Widths counted from those rules are the widths to beat: th22s_1 9,
       slpgen_1 6, iso0_1 6 and lsh_1 12 sites.
     - template readback test (width in whole sites), area columns of
       doc/comparison.rst
     - Readback test built. It reads 6 sites back for iso0_1 and
       slpgen_1, the widths counted, and 10 sites for th22s_1, one over
       the count. doc/comparison.rst gives each cell's area beside its
       kit counterparts (Section 2), where only lsh_1 is the smaller.
   * - 4
     - The flow's default port buffering and repair steps add or swap
       platform cells that have no kit netlist, so LVS of the block cannot
       run.
     - medium
     - DONT_BUFFER_PORTS = 1, set_dont_touch on every instance and net
       before any repair, tie and repair steps skipped.
     - test holding the masters of each 6_final.odb to the allowed list
     - Built. block/flow/flow.mk sets DONT_BUFFER_PORTS, freeze.tcl sets
       dont_touch on every instance and net, and block/flow/checks.py
       fails a routed block with a master off the allowed list.
   * - 5
     - Sign-off and the characteriser were said to drive A of lsh_1 to
       different levels. Sign-off drives an input to the supply named by
       its related_power_pin, so this holds only without that attribute.
     - medium, partly refuted
     - lsh_1's Liberty carries related_power_pin VDDL on A, and the
       configuration states levels.A = [0, "vddl"] as well.
     - arcs check at tt and ss
     - Built. The arcs check of ``signoff run signoff/paddock.toml`` passes
       on lsh_1 at tt, ss and ff.
   * - 6
     - VDDL up before VPWR forward-biases the input pfet of each lsh_1 into
       the VPWR nwell. VPWR up first leaves the unpowered shifters in random
       states, so an awake pipeline can show q_t = q_f = 1.
     - medium
     - VPWR rises before VDDL and falls after it. rst and slp_in are held
       high until VDDL is stable, so the clamps hold NULL.
     - power_up bench at tt, ss and ff
     - Built. In the spec check of ``signoff run signoff/ss_ctrl.toml`` at
       commit cbe8b0f the highest q rail reaches 0.076, 0.085 and 0.070 of
       VPWR at tt, ss and ff, under the 0.1 bound. The vddl_first bench shows the
       forbidden order lifting an off VPWR to about 0.5 V, a listed miss.
   * - 7
     - With DATA1 on the pipeline rails q_f is 0 whether its clamp works or
       not, so the NULL-path bench proved one clamp only.
     - medium
     - The bench drives DATA0 and then DATA1, so each rail is high once
       while awake and must fall while slept.
     - null_path bench, fault "one rail unclamped"
     - Built. null_path passes at tt, ss and ff in ``signoff run
       signoff/ss_ctrl.toml`` at commit cbe8b0f, which also catches the
       fault. The fault ties SLEEP of the false-rail iso0_1 of bit 0 to a
       tie-low cell, and ``signoff sim`` of null_path on the faulty block
       read q_f[0] at 1.01 of VPWR while slept. Since commit ad477e9 the
       bench also sleeps each pipeline alone (finding R3 of Section 2.2).
   * - 8
     - Release 2 with 7 x 7 tables in all side states and all ordered
       input pair runs 71 to 90 minutes of CI against a 60-minute budget.
     - high
     - 5 x 5 tables, one probe per side state with only the slowest swept,
       and each of the 512 input combinations applied once. Release 1
       measures each budget line.
     - CI time recorded in the README for each release
     - Built for the steps of release 1 so far, in Section 7 of the
       README.
   * - 9
     - The Ko and sleep paths exceed equation (3) of the dissertation, and
       the delay benches had no limits.
     - medium
     - doc/comparison.rst states both overheads against equations (3) and
       (4). The delay benches carry limits from the Liberty path sums at tt
       and ss.
     - sleep_fanout and ko_path benches
     - The benches are built with limits of 1.2 times the Liberty path sum
       at tt, ss and ff. In ``signoff run signoff/ss_ctrl.toml`` at commit
       cbe8b0f ko_path missed it at ff (1.226). With the platform gates
       characterised on their extracted layouts (finding R1 of Section
       2.2) it reads 1.039, 1.044 and 1.076 at commit 5b45d7e. Once the
       sleep path's sum counts the iso0_1 SLEEP pins, sleep_fanout read
       0.975 at tt and ss, and its sum could not be taken at ff, where
       slp(i) carried more than slpgen_1's 60 fF. At commit 6fc98d8 slp(i)
       carries 58.9 and 59.4 fF at ff, and sleep_fanout reads 0.978, 0.981
       and 0.983 and ko_path 1.071, 1.039 and 1.074 (datasheet Section
       8.4). doc/comparison.rst states both overheads at tt and ss
       with lsh_1 and iso0_1 apart. Release 1 adds one OR
       level to (3) and meets (4) exactly.
   * - 10
     - The installed sky130hs.lyt streams routing to layers 3/0, 5/0 and so
       on, so DRC of the routed GDS passes while LVS fails.
     - high
     - The flow uses a platform copy whose .lyt takes the sky130hd LEF/DEF
       section. Block pins are copied from the pin to the drawing datatype.
     - test that each routed GDS holds its routing on met1 to met5 drawing
       layers, lvs of both blocks
     - Built. block/flow/platform.py writes the platform copy,
       block/flow/pins.py copies the pins, and lvs of the testbed and the
       controller passes in their sign-off runs.
   * - 11
     - A 30 um core snaps to 26.64 um of rows, and pdngen stops with
       PDN-0185 because the met5 straps need 28.8 um.
     - high
     - The core is at least 28.8 um in both directions, or the block's
       PDN script uses straps that fit.
     - floorplan test, place and route of both blocks in CI
     - Built. block/flow/pdn.tcl draws met4 stripes that fit the
       controller's 17.28 um core, and both blocks are placed and routed
       in CI. No separate floorplan test is
       written.

2.1 Later findings
------------------

Findings 12 and 13 come from the second review of the port behaviour, made
after the first two cells were drawn, findings 14 to 18 from the review of
the plan's changes after the first cells, and findings 19 to 21 from the
review of the release-2 plan, all in the design review of the plan. They
are listed below in the same form. Section numbers in the Fix
column are those of the plan, paddock-sleep architecture.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 28 20 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 12
     - sel_l(i) is taken from the first stage of pipeline i, which slp(i)
       sleeps. Power-up leaves SEL(i) = 0, so slp(i) = NOT 0 + 0 = 1 after
       slp_in falls and the pipeline never wakes.
     - high
     - Section 1.3 (Ports) requires sel_l to be driven by a selecting stage
       that every pipeline shares and that is slept by slp_in only.
     - loop test of Section 3.1 on the block model, and the study of
       Section 3.2
     - Built. The loop test (tests/test_ss_ctrl_sequences.py, run by
       ``make test`` on the block's Verilog, and
       block/ss_ctrl/routed_sequences.py, run by ``make controller`` on the
       routed netlist) wakes each requested pipeline with the stage slept
       by slp_in and finds the deadlock with the stage slept by slp(i).
   * - 13
     - SEL = 11 with both pipelines at DATA, then slp_in rises. Pipeline 0
       reaches NULL first, so Ko_Comb = Ko(0) + Ko(1) = 1 while pipeline 1
       holds DATA, and Ko_Comb falls again when SEL drops. SEL bits that
       arrive one at a time on wake give an early RFN.
     - high
     - Section 1.3 requires each SEL(i) to return to 0 before Ko of any
       selected pipeline rises and to reach its new value before Ko of any
       selected pipeline falls. The datasheet states it as a timing
       requirement of sel_l.
     - sequence test of Section 3.1 on the block model and the routed
       netlist, and the study of Section 3.2
     - Built. The order test runs 16 cases, 8 orders with each pipeline
       first, on the block's Verilog and on the routed netlist with the
       Liberty delays of each cell. Where the rule holds Ko_Comb makes one
       edge. Where it is broken the test finds the false RFD (0.557 ns and
       3.557 ns wide) or the early RFN (0.479 ns and 1.479 ns wide). The
       datasheet states the rule as the timing requirement of sel_l.
   * - 14
     - At N = 4 the halos of the reference block's 16
       lpflow_lsbuf_lh_isowell_tap_1 and 8 lpflow_inputiso0p_1 with their
       taps cut about 2,100 um2 of rows, more than the 1,373 um2 core that
       its 824 um2 of cells make at 60 % utilisation. The flow also refuses
       CORE_UTILIZATION together with CORE_AREA.
     - high
     - The reference core is sized from the halo'd macro columns plus its
       hs gates at the controller's utilisation. CORE_AREA is computed by
       the floorplan script, and both utilisations are reported side by
       side (Section 7.6).
     - release-2 reference flow and its floorplan test
     - not built yet
   * - 15
     - The release-2 budget sums to exactly 60 minutes, and the reference
       block adds a third place and route, a third sign-off configuration
       and ngspice runs of the kit's netlists, none of them budgeted. That
       gives about 73 minutes on 2 cores.
     - high
     - Release 1 measures a probe of the reference. If the sum passes 60
       minutes on 2 cores, the reference is built by its own make target
       outside CI, and the comparison names its run (Section 8).
     - CI times recorded in the README for release 1, and the reference
       probe's times
     - The README records the times of the steps built so far. The
       reference probe and its times are not built yet.
   * - 16
     - The rule that every device gated by a data input stays lvt put the
       hold-0 pfets of th22s_1 (gated by A and B) on lvt, against the
       specification's pfet_01v8_hvt for the hold-0 network. The same holds
       in th12s_1, th23s_1 and th22s_2.
     - medium
     - Section 3 (Devices) states the hold-0 network as pfet_01v8_hvt,
       although its gates are data inputs. The cell generator draws the
       threshold layer (lvtn, hvtp or none) over each gate from the
       device's model in the schematic, so the hold-0 devices of th22s_1
       take their threshold from the same source as their sizes.
     - device list of each cell's datasheet entry, and lvs of each cell
       against its schematic
     - The generator change is built, with unit tests that build iso0_1
       with its pfets as pfet_01v8_hvt, pfet_01v8 and pfet_01v8_lvt and
       read the threshold layer back. th22s_1 is built with its hold-0
       network on pfet_01v8_hvt, passes lvs against its schematic, and the
       datasheet lists its devices.
   * - 17
     - iso0_1 drawn as a SLEEP inverter, NAND2 and output inverter holds
       X = 0 while slept, so its lvt output pfet is off across 1.8 V. That
       costs about 2 nA at tt, half the 3,987 pA that the bench of Section 11
       measured with two such pfets off, against 322 pA for the first
       drawing in the NULL state on the same bench.
       Keeping the NOR with an hvt SLEEP pfet costs 0.74 um of lvt-to-hvt
       spacing (lvtn.9), 7 sites instead of 6.
     - medium
     - The output stage is no longer a rule. Each of iso0_1 and slpgen_1 is
       chosen by a study of candidates against delay, width and slept
       leakage. A path through an off lvt device that remains while slept is
       cut by a series sleep device where the width allows, or listed with
       its leakage (Section 3). The widths of Section 4.1 are recounted from
       the chosen topology.
     - candidate study, and the comparison with the kit after the
       characteriser
     - Built. The candidate study (doc/studies/cell_candidates.py)
       chose for iso0_1 the NOR with an hvt sleep pfet and a
       standard-threshold sleep nfet in 6 sites, which leaks 3 pW
       isolating with A = 0 against the first drawing's 580 pW at tt. The
       output-inverter candidates leak 5.27 nW there and were
       characterised on their schematics only. The comparison with the kit
       is in doc/studies/kit_comparison.rst, and its unmet targets stand
       in signoff/pending.
   * - 18
     - The race of finding 13 is decided at the inputs of th22s_1, after
       both lsh_1 cells, but the stated condition ended the SEL path at
       sel_l while it carried the Ko path through its shifter. A selecting
       stage that met it by less than one lsh_1 delay still delivered SEL
       late and gave the false RFD of finding 13, worst at ss with VDDL at
       1.08 V.
     - medium
     - Section 1.3 states t(slp_in to sel_l) + t(lsh_1, SEL edge) <
       t(slpgen_1) + t(aobuf_4) + t(slp to ko_l) + t(lsh_1, Ko edge), with
       the shifter terms from the ss Liberty.
     - sequence test of Section 3.1, and the timing requirement of sel_l
       in the datasheet
     - Built. The order test sums each path from the Liberty delays of
       the cells it passes, and doc/studies/sel_timing.py gives the bound
       at tt, ss and ff for the datasheet's timing requirement of sel_l.
       With the lsh_1 fall of 1.710 ns at tt and 2.773 ns at ss the
       selecting stage must be faster than t(slp to ko_l) by 1.012 ns at
       tt and 1.807 ns at ss (doc/studies/sel_timing.py at commit
       b8852da).
   * - 19
     - The characteriser's load axis stops at 60 fF for every cell, and the
       Liberty writes max_capacitance 0.06 pF from it. Release 1 measured
       60.03 fF on slp(i) at ff with 50 fF from the SDC, so the 150 fF of
       release 2 gives about 160 fF on aobuf_4's output, 2.7 times its
       max_capacitance. No driver then meets the rule of Section 1.4, and
       the sleep_fanout path sum can't be taken at any corner.
     - high
     - Each cell's load axis scales with its drive (60 fF for a _1 output,
       120 fF for a _2 and 300 fF for aobuf_4), and max_capacitance is the
       top of the cell's own axis (Section 6).
     - test that holds each cell's Liberty max_capacitance to the top of
       its own load axis and aobuf_4's to at least 160 fF at tt, ss and ff,
       and the sleep_fanout bench at tt, ss and ff
     - Not built yet. The release-2 drive cells are not built, and the
       load axis of paddock/char.py still ends at 60 fF for every cell.
   * - 20
     - A pull-up with a series pfet gated by the opposite input sees gate
       levels from the VDDL domain only. At the tt floor row (VDDL 0.80 V,
       VPWR 1.80 V) the pfet that should be off has 1.0 V of source-gate
       voltage, above the hvt threshold, so it stays on and the candidate
       is only a weaker pull-up. It would cut contention only above about
       1.1 V of VDDL.
     - medium
     - The second lsh_2 candidate takes its cut from the VPWR domain, for
       example a current-mirror shifter or pull-ups disabled by feedback
       from the output. Section 4.2 states why the input-gated series pfet
       does not serve.
     - lsh_2 candidate study, with each candidate's floor at tt and ss
     - Not built yet.
   * - 21
     - With the 2-core times per ngspice run measured at commit b934f6a
       (iso0_1 27 s, slpgen_1 28 s, th22s_1 67 s, lsh_1 21 s), ten cells
       take about 400 s per corner, 10 minutes for three corners on 2
       cores. The controller's platform gates add 3 minutes and the
       reference block's hs gates 4 more, against a 12-minute line in a
       60-minute total with no margin.
     - medium
     - The reference block's gates are characterised under its own make
       target, release 1 is measured on 2 cores before release 2 adds to
       it, and the release-2 lines are set again from that run (Section 8).
     - 2-core CI times recorded in the README for the last release-1
       commit and for each release-2 step
     - Release 1 measured on 2 cores at commit a01ec41: 1061 s in all,
       with characterisation at 294 s, over its 4-minute line. At commit
       8544a39 the run took 1131 s, with characterisation at 308 s and the
       controller's sign-off at 488 s against its 8-minute line. At commit
       ac72fae, with th12s_1, th23s_1 and th22s_1's header, it took 2163 s,
       characterisation 1052 s (th23s_1 253 to 306 s a corner) against the
       12-minute release-2 line, and the unit tests 346 s. Both overruns
       are listed in signoff/pending. The release-2 lines are not set
       again yet.

2.2 Findings of the release-1 review
-----------------------------------

The release-1 review measured the controller at commit 80e6b5e, with an
independent random-order test of the routed block and planted faults of
its own. Its findings are listed below in the same form.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 28 20 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - The ko_path bench misses its bound at ff (1.226 against 1.2). The
       platform gates' Liberty came from the kit's schematic netlists,
       whose tt delays lie 11 to 19 % under the platform's own Liberty.
     - medium
     - The platform gates are characterised on the netlists that
       ``signoff extract`` writes from the platform's GDS against the
       kit netlists (plan Section 6).
     - ``python -m paddock.libcompare`` in ``make models``, and the
       ko_path bench at tt, ss and ff
     - Built at commit 5b45d7e. The gates' tt delays now lie 5 to 16 %
       over the platform's Liberty, and ko_path reads 1.039, 1.044 and
       1.076 at tt, ss and ff in the spec check of that commit.
   * - R2
     - Ko_Comb glitches when rst falls while a SEL or Ko fall is still
       inside lsh_1 (1.73 ns fall against 0.22 ns rise at tt), and when
       two Ko move in opposite directions in one step. No test named
       either cause.
     - medium
     - Section 8.2 of the datasheet states the timing requirements that
       avoid both: rst falls at least one lsh_1 fall after the last sel_l
       or ko_l fall, and the lead of a falling ko_l over a rising one is
       bounded from below with rst high or SEL = 00 and from above with
       SEL = 11.
     - hazard test of block/ss_ctrl/routed_sequences.py, on the Verilog
       and on the routed netlist
     - Built at commit 5abbbbb. The 28 hazard cases give a pulse where a
       requirement is broken and none where it is met, on the Verilog and
       on a routed netlist.
   * - R3
     - A planted fault with both pipelines' clamps on slp[0] passed the
       controller's sign-off, because null_path slept every pipeline
       together. Only the routed model test caught it (56 of 64).
     - medium
     - null_path also sleeps each pipeline alone (SEL = 10 and 01 with
       slp_in low) and requires the slept pipeline's rails at NULL and
       the awake one's at DATA.
     - null_path bench, fault both_clamps_on_slp0
     - Built at commit ad477e9. The fault reads 1.0 of VPWR on a slept
       rail at tt, ss and ff in the spec check of that commit, and the
       clean block 0.0069, 0.0080 and 0.0063.
   * - R4
     - ``make -j2 models controller`` stopped inside the flow with "No
       rule to make target .../2_1_floorplan.sdc". A missing kit netlist
       stopped the build with a message that named a Liberty file, not
       the netlist. test_zero_delay_build_fails failed under unrelated
       block faults, because it counted failing tests.
     - low
     - The flow's stages run with -j1 under any -j of ours, and CI runs
       the flow steps with -j2 from a clean tree. make names a missing
       kit netlist or platform file. The zero-delay test checks the slp
       delay problem of every order case.
     - CI, tests/test_flow_platform.py, tests/test_schematic.py and
       tests/test_ss_ctrl_sequences.py
     - Built. ``make -j2 models controller`` ran from a clean tree at
       commit 1de0655, and the same run without -j1 stopped with the
       message above.

3. Cases of the second review
=============================

A second review of the plan raised two cases in which the block computes
both equations correctly and still fails, because of where SEL comes from
and when it moves. The block model test, which applies each SEL, Ko and
slp_in combination once and compares the settled outputs, cannot see
either of them. Case 1 is a loop outside the block and case 2 is an order
of events.

3.1 Cases and rules
-------------------

The two cases are listed below with the rule that fixes each.

.. list-table::
   :header-rows: 1
   :widths: 22 16 18 24 20

   * - Case
     - Holds for the plan
     - Consequence
     - Rule
     - Test
   * - 1. SEL(i) comes from the first stage of pipeline i, which slp(i)
       sleeps. At power-up slp_in = 1 sets slp(i) = 1, the stage is NULL and
       SEL(i) = 0. After slp_in falls, slp(i) = NOT 0 + 0 = 1.
     - Yes. The plan only says that sel_l comes from the pipelines' first
       stage. Section 4.2 of the dissertation requires the selection logic
       to be active whenever any block is used, and the plan does not carry
       that rule.
     - Pipeline i never wakes. Its q rails stay clamped to NULL and
       Ko_Comb stays RFD, so the stage stalls at its first DATA wavefront.
       The same holds when SEL comes from another pipeline's slept stage.
     - Every sel_l(i) is driven by a shared stage that is slept by slp_in
       only, never by any slp(i).
     - Block test that closes the loop from slp to sel_l through a model
       of the selecting stage (NULL while slept), runs power-up and two
       DATA cycles, and requires each requested pipeline to wake. It also
       runs with the stage slept by slp(i), where it must fail. Built, on
       the block's Verilog and the routed netlist.
   * - 2. SEL = 11, both pipelines at DATA (Ko = 00, Ko_Comb = 0), then
       slp_in rises. Pipeline 0 reaches NULL first, so Ko = 10 while SEL is
       still 11. TH22(SEL(0), Ko(0)) = 1 gives Ko_Comb = 1 while pipeline 1
       is RFN. When SEL falls, Ko_Comb returns to 0 until pipeline 1 is
       NULL.
     - Yes. With SEL held at 11 the equation reduces to Ko(0) + Ko(1),
       so the plan's statement that Ko_Comb rises to RFD only when every
       pipeline is RFD is true only once SEL is 00. The same race occurs
       on wake when the SEL bits arrive one at a time.
     - The previous stage sees RFD while pipeline 1 still holds DATA, then
       RFN and RFD again within one NULL phase. A false handshake lets it
       send the next wavefront before pipeline 1 is NULL.
     - At sel_l each SEL(i) returns to 0 before Ko of any selected
       pipeline rises, and each SEL(i) reaches its value before Ko of any
       selected pipeline falls. The shared selecting stage of case 1
       guarantees it when its path from slp_in to sel_l plus the SEL
       lsh_1 is shorter than the path from slp_in through slpgen_1, the
       fastest selected pipeline, its completion and its Ko lsh_1 (finding
       18 of Section 2.1), both ending at the inputs of th22s_1, and when
       its SEL bits all reach sel_l before that pipeline completes a DATA
       wavefront. These paths start at the same slp_in edge, so this is a
       timing rule of the ports, to be stated in the datasheet.
     - Sequence test on the block model and the routed netlist with
       SEL = 11 and unequal pipeline delays in both orders. SEL at 00
       before either Ko rises must give exactly one Ko_Comb edge, and SEL
       falling after the first Ko must show the pulse. The wake is tested
       with the SEL bits arriving one at a time and together. Built, on
       the block's Verilog and the routed netlist.

3.2 Study
---------

Both cases were stepped through by ``doc/studies/second_review_cases.py``,
which needs only the Python standard library and is deterministic. It
evaluates both equations with the TH22 terms as plain ANDs. For case 1 it
closes the loop: the selecting stage outputs SEL(i) = 0 while it is slept
and otherwise the requested select value, and slp and SEL are iterated
until neither moves. A slept pipeline is taken as RFD and an awake one as
RFN while slp_in is low. For case 2 it applies events in time
order with unequal delays and prints the product, the TH22 terms and
Ko_Comb after each event.

The results of ``python3 doc/studies/second_review_cases.py`` are
summarised below. The script prints "case 1: holds" and "case 2: holds".

.. list-table::
   :header-rows: 1
   :widths: 8 60 32

   * - Case
     - SEL source or event sequence
     - Result
   * - 1
     - pipeline's own first stage, slept by slp(i)
     - never wakes
   * - 1
     - first stage of pipeline 0, slept by slp(0)
     - never wakes
   * - 1
     - shared stage, slept by slp_in
     - wakes
   * - 2
     - NULL, SEL = 11, pipeline 0 first, SEL falls between
     - false RFD at t = 2, 3 edges
   * - 2
     - NULL, SEL = 11, pipeline 1 first, SEL falls between
     - false RFD at t = 2, 3 edges
   * - 2
     - NULL, SEL = 11, SEL falls after both pipelines
     - false RFD at t = 2, 1 edge
   * - 2
     - NULL, SEL = 11, SEL falls before either Ko (rule met)
     - correct, 1 edge
   * - 2
     - NULL, SEL = 10, SEL falls after Ko(0)
     - correct, 1 edge
   * - 2
     - DATA, SEL rises to 11 one bit at a time
     - false RFN at t = 3, 3 edges
   * - 2
     - DATA, SEL rises to 11 together (rule met)
     - correct, 1 edge

In case 1 the own-stage loop gives SEL = 00 and slp = 11 at each step
after power-up with the request at 10 and then 11, and Ko_Comb stays 1.
The stated sequence of case 2 (pipeline 0 reaches NULL at t = 2, SEL falls
at t = 3, pipeline 1 reaches NULL at t = 5) gives the trace below.

.. list-table::
   :header-rows: 1
   :widths: 8 24 10 10 12 12 12 12

   * - t
     - Event
     - SEL
     - Ko
     - Product
     - TH22
     - Ko_Comb
     - Expected
   * - 0
     - slp_in rises
     - 11
     - 00
     - 0
     - 00
     - 0
     - 0
   * - 2
     - Ko(0) rises
     - 11
     - 10
     - 0
     - 10
     - 1
     - 0
   * - 3
     - SEL falls
     - 00
     - 10
     - 0
     - 00
     - 0
     - 0
   * - 5
     - Ko(1) rises
     - 00
     - 11
     - 1
     - 00
     - 1
     - 1

4. Open items
=============

The items below stay open until the work named in the last column is
built.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Item
     - State
     - Closes when
   * - SEL source rule (case 1)
     - closed: the loop test passes with the shared stage and finds the
       deadlock with the stage slept by slp(i)
     - the loop test of Section 3.1 passes and fails as required
   * - SEL and Ko order rule (case 2)
     - closed: the order test gives one Ko_Comb edge where the rule holds
       and finds the pulse where it is broken
     - the sequence test of Section 3.1 passes and fails as required
   * - Selecting-stage rules at ss, -40 C
     - open: lsh_1 falls slower there than at ss_100C_1v60, and the least
       lead and the sel_l bound fail (datasheet Section 8.2.2)
     - a rule is stated and tested for that condition
