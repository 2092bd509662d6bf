Topology study
==============

The study chooses the circuit of ibrel_dfbbp_lc_1, the low clock energy drop-in for the kit's dfbbp_1, and decides whether the enable cells should stop their internal clock while DE is low. Every candidate was drawn in xschem and run on its schematic netlist, beside the schematic netlist of its kit twin taken from the kit's SPICE, so that the comparison is like for like before any layout. Figures on extracted netlists, which carry the wiring, come with each cell's layout.

Candidates
----------

Each candidate is a gate list under xschem/study/, from which xschem/draw.tcl draws the schematic with every gate pull-up over pull-down, and ``make`` netlists it like the cells. Every lc candidate has SET_B and RESET_B with the kit's set dominance (Q = 1 and Q_N = 0 with both low), and every enable candidate has DE and RESET_B.

.. list-table::
   :header-rows: 1
   :widths: 18 8 74

   * - candidate
     - study
     - circuit
   * - lc_downsized
     - lc
     - Transmission-gate flop with one local clock inverter, clocked transmission gates only, and weak unclocked keepers (L = 2 um) that every write overpowers.
   * - lc_one_inverter
     - lc
     - Transmission-gate flop with one local clock inverter and clocked feedback in both latches. CLK itself is one phase, so only one internal clock node switches.
   * - lc_compressed
     - lc
     - Single-phase flop with no local clock inverter. Master and slave are set/reset latches fed by front gates, and one clocked device serves both fronts of a latch (a pfet on CLK for the master, an nfet for the slave). A front that is off floats at a level its latch already holds.
   * - lc_split
     - lc
     - lc_compressed with a clocked device of its own at the output of each front, so that a front that is off is cut off from every other node and shares no charge.
   * - lc_single_phase
     - lc
     - The same single-phase latches with static front gates (NOR and NAND with CLK), so no node floats.
   * - lc_conditional
     - lc
     - Transmission-gate flop whose internal clock pair runs only in cycles where D differs from the stored state. A latch open while CLK is low holds that condition through the high phase.
   * - ibrel_edfrtp_1
     - enable
     - The present cell, with its recirculating mux.
   * - en_latch_gated
     - enable
     - A latch open while CLK is low holds DE, a NAND of CLK and the latch gives the internal clock, and the flop behind it has no mux.
   * - en_front_gated
     - enable
     - lc_split with DE in the master's front gates and RESET_B only. While DE is low neither front can write the master, so nothing switches with the clock.

The semi-static candidates (lc_compressed, lc_split, en_front_gated) turn every front off while SET_B or RESET_B is low. Without that, a front that floated at the old level wrote it back into the master after a reset released during the high phase, which the async sequence below caught in the first runs.

Bench
-----

``make study`` runs every job of the study, one ngspice thread each, and writes its tables to build/study/study.rst. ``make study-report`` copies them into doc/, and the Results section below includes them. The energy and timing jobs use the energy bench of the document Energy and timing against the kit (100 MHz, a clock ramp of 122.5 ps, 5 fF on each output), with a reset pulse before the first edge so that every circuit starts from a known state.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - figure
     - definition
   * - total clock
     - clock-pin energy plus internal energy with D static, the greater of D low and D high, at tt_025C_1v80 and ss_100C_1v60
   * - internal 10% and 100%
     - internal energy at 10% and at 100% data activity, taken as 0.9 and 0.1 of the static and toggling figures, and the toggling figure itself (D changes every cycle, with the charge into D added)
   * - DE low
     - enable circuits only: clock-pin energy plus internal energy with DE low and D static
   * - clock to Q
     - the greater of rise and fall, CLK 50% to Q 50%
   * - setup plus hold
     - the wider of the two capture windows, setup of D rising plus hold of D falling and setup of D falling plus hold of D rising, each bracketed to 1 ps on a 10% push-out of clock to Q
   * - sites
     - the transistor count at the density of the kit's dfbbp_1 (40 transistors in 26 sites), rounded up; our present layouts are less dense than that

Function runs at tt, ss, ff, sf and fs, each at 1.60 V and 1.95 V and at -40 C and 100 C, twenty conditions in all. At each, D toggles every cycle for 20 cycles (and for the enable circuits a second run holds DE low for 18 of them), and an async sequence asserts each of SET_B and RESET_B once from 1 ns before a rising edge to 1 ns after it, and once from the high phase to 1 ns before the next edge, then both together, released in both orders. Every Q and Q_N sample is held to the function. At the four ff conditions the clock ramp is 1.5 ns from 20% to 80%. The hold of D rising and of D falling is bracketed there as above and must not exceed the kit twin's at the same condition, and a race-through sequence changes D in the middle of every high phase and expects Q to keep its level past the falling edge.

A node is ratioed where a write overpowers a keeper, and charge-shared where it floats and can take charge from a node it shares with another front. Each such node has a margin, taken over 30 instances in one deck, each with its own mismatch draw (MC_MM_SWITCH on, seed 1), at ss, ff, sf and fs at the four supply and temperature extremes. A candidate is kept only where the mean less 4.5 sigma of every margin stays above zero.

.. list-table::
   :header-rows: 1
   :widths: 18 20 62

   * - candidate
     - nodes
     - margin
   * - lc_downsized
     - m1 and s1, each written to 1 and to 0
     - Write current ratio less one. The node is forced to VDD/2 with the keeper's input at the old state, and the current that the forcing source delivers is read with the transmission gate open and with it closed. The closed reading is the keeper's current, and the open one adds the gate's.
   * - lc_compressed
     - x1 and x2 (master fronts), z1 and z2 (slave fronts)
     - Trip margin. D changes while the front is cut off, the peak (or valley) of the floating node is read, and then a ramp forced on the node through a switch finds the level at which the latch output flips. The margin is the distance between the two on the side that keeps the state, and a sample whose latch the glitch already flipped counts as minus half the supply.
   * - every other candidate
     - none
     - Each storage node is written while its feedback is clocked off or is a static gate output, and no node floats next to a shared one, so nothing is ratioed.

The margin decks were held against two toys whose margins follow by hand: a gate of 10 kohm against a keeper of 20 kohm gives a write current ratio of 2, and 0.5 fF sharing into 1 fF gives a 0.6 V peak against a 1.0 V trip (tests study-3.3 and study-3.4). The hold search was held against the kit Liberty's hold of edfxtp_1 at 10 ps slews, D rising and falling (test energy-5.9).

A candidate is kept when it works at all twenty conditions, holds no longer than its twin with the slow clock and does not race, keeps every margin above zero, and fits 29 sites. An lc candidate must also stay within the lc bound of the plan (total clock energy at most 0.8 of dfbbp_1's and D toggling below 1.0, at tt and ss), and a clock-stopping enable candidate must spend less than edfxtp_1 with DE high. The lc choice is the kept candidate with the least worst-corner ratio of total clock energy, and the enable choice the kept clock-stopping candidate with the least ratio with DE low, or the present circuit where none is kept.

Results
-------

.. include:: topology_study_figures.rst

Choice for ibrel_dfbbp_lc_1
---------------------------

ibrel_dfbbp_lc_1 is drawn on lc_one_inverter. It is the only lc candidate that the study keeps. It works at all twenty conditions, has no ratioed or floating node, holds shorter than dfbbp_1 with the slow clock at every ff condition, and its 36 transistors come to about 24 sites. Its total clock energy is 0.67 of dfbbp_1's at tt and 0.64 at ss, and with D toggling it spends 0.61 and 0.60, so it lies inside the lc bound with room for the wiring that extraction adds. It pays in speed: clock to Q is 404 ps against 367 ps at tt and 732 ps against 573 ps at ss. CLK itself drives half of its clocked devices, so the slave opens on the input ramp rather than on a buffered edge, and we expect that to be most of the difference, though the bench did not separate it.

The study aimed at 0.4 of dfbbp_1's clock energy, and no kept candidate reaches it. The candidates that go further lose for reasons the bench shows plainly.

* lc_split spends only 0.22 at both corners, since with D static no internal node moves at all. It needs 68 transistors, about 45 sites, because every front gate carries its clocked device and the gating that keeps it off during a set or reset. Its setup plus hold is 264 ps at tt, against 93 ps for dfbbp_1, and with the 1.5 ns clock at ff_100C_1v95 its output already moves before CLK reaches 50%.
* lc_compressed saves one clocked device in each latch, but the node that the two fronts share hands its charge to the floating front when D changes. It misses its function at 19 of the 20 conditions, tt and ss among them, so it has no energy figures, and the trip margins of its master fronts lie far below zero (-2.5 at fs_n40C_1v60, and every sample flips at 1.95 V).
* lc_downsized spends 0.42 at tt, but every write fights a keeper. With D toggling it spends 1.84 of dfbbp_1's, and its clock to Q is 1.4 ns. It misses its function at 9 of 20 conditions, ss_100C_1v60 among them, so it has no figures there, and the margin of its slave node written to 1 lies below zero at 10 of the 16 conditions (least -0.71 at sf_n40C_1v60).
* lc_conditional spends 0.52 with D static, but its condition logic and latch make it spend 1.08 with D toggling, outside the lc bound, at about 39 sites, and its hold with the slow clock reaches 151 ps against dfbbp_1's -14 ps.
* lc_single_phase has static fronts, whose eight clocked devices load CLK with about 3.5 fF, so it saves almost nothing (0.95) at about 38 sites.

Choice for the enable cells
---------------------------

The enable cells keep their present circuit, and the next redraw compacts it. Neither way of stopping the internal clock was kept.

* en_front_gated reaches the study's aims, 0.19 of edfxtp_1's total clock energy with DE low and 0.22 with DE high at tt, for the same reason as lc_split. It needs 56 transistors, about 37 sites, its setup plus hold is 200 ps against 96 ps for edfxtp_1 at tt, and with the slow clock at ff_100C_1v95 its output moves before CLK reaches 50%.
* en_latch_gated halves the energy with DE low (0.53 at tt, 0.51 at ss), but its latch and NAND put 2.8 fF on CLK, twice edfxtp_1's pin, so with DE high it spends 1.36 of edfxtp_1's. Its internal clock comes late through the NAND and inverter, and with the slow clock its hold reaches 160 ps against edfxtp_1's -44 ps.

On its schematic the present ibrel_edfrtp_1 spends 1.02 of edfxtp_1's with DE high and 1.01 with DE low, and its hold with the slow clock is up to 36 ps longer than edfxtp_1's. The density redraw is where it can gain.

Not run
-------

No candidate was laid out or extracted, so every figure lacks wiring capacitance. For dfbbp_1 at tt that is the difference between 48.6 fJ of total clock energy on its extracted netlist, in the document Energy and timing against the kit, and 21.1 fJ on its schematic here. Sites are estimated from transistor counts. Mismatch enters only the margins. The function, timing and energy runs are nominal at each condition. The write current ratios drive D from an ideal source, where a real flop sees a gate. The bench does not run ff_n40C_1v95 for energy.
