ibrel_dfbbp_lc_1
================

ibrel_dfbbp_lc_1 is a rising-edge D flop with an asynchronous active-low set, an asynchronous active-low reset and complementary outputs, drawn to spend less clock energy than the kit's sky130_fd_sc_hd__dfbbp_1. It is a drop-in replacement for dfbbp_1: the same pins in the same SPICE order and the same function, including the set dominance. On a rising edge of CLK it stores D. While SET_B is low, Q is 1, and while RESET_B is low, Q is 0, whatever CLK does. With both low, Q is 1 and Q_N is 0, as the kit's Liberty and Verilog model of dfbbp_1 say.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - CLK
     - input
     - clock, rising edge
   * - D
     - input
     - data
   * - RESET_B
     - input
     - asynchronous reset, active low
   * - SET_B
     - input
     - asynchronous set, active low, dominant over RESET_B
   * - Q
     - output
     - stored state
   * - Q_N
     - output
     - inverse of Q
   * - VPWR, VGND, VPB, VNB
     - supply
     - rails and wells, in the kit's names and order

The SPICE port order is the kit's, CLK D RESET_B SET_B VGND VNB VPB VPWR Q Q_N.

.. list-table:: State with SET_B and RESET_B
   :header-rows: 1

   * - SET_B
     - RESET_B
     - Q
     - Q_N
   * - 1
     - 1
     - clocked state
     - its inverse
   * - 0
     - 1
     - 1
     - 0
   * - 1
     - 0
     - 0
     - 1
   * - 0
     - 0
     - 1
     - 0

When one pin is released before the other, the cell goes to the state of the pin still asserted. A release of both pins at the same instant is not modelled: the final state then depends on which pin crosses its threshold first.

Circuit
-------

The cell is lc_one_inverter, the circuit that the topology study chose for the lc cells (the document Topology study, section Choices). It is a static transmission-gate master-slave flop with one local clock inverter: CLK itself drives one phase and its inverse ckb the other, so ckb is the only internal clock node that switches. Both latches keep clocked feedback, and every other gate is static CMOS, so no node is ratioed and none is contended while the clock is steady.

In the master, the forward gate drives m2 from m1, RESET_B and setn, the inverse of SET_B: SET_B low drives m2 low through setn, and RESET_B low drives it high. In the slave, the forward gate drives s2 from s1, SET_B and resn, the inverse of RESET_B, with SET_B pulling s2 high on its own, which makes the set dominant. s2 drives Q_N and, through a small inverter, Q.

.. list-table::
   :header-rows: 1

   * - stage
     - devices
     - sizes (W in um, L 0.15 um)
   * - clock inverter, SET_B and RESET_B inverters
     - 6
     - special_nfet 0.36, pfet 0.42
   * - master: input gate, forward gate to m2, clocked feedback to m1
     - 12
     - 0.36 in the input gate and the feedback, 0.42 or 0.36 in the forward gate
   * - slave: input gate, forward gate to s2, clocked feedback to s1
     - 12
     - 0.36 in the input gate and the feedback, 0.42 in the forward gate
   * - outputs: inverter to qi, Q inverter, Q_N inverter
     - 6
     - nfet 0.65 and pfet 1.0 at Q and Q_N, 0.36 and 0.42 at qi

The device sizes are the study's. Two series stacks are ordered as the layout draws them rather than as the study listed them: in the pull-down of m2, the RESET_B nfet is next to m2 and the m1 nfet next to ground, and in the pull-down of s2, the pair of the resn and s1 nfets is next to s2 and the SET_B nfet next to ground. Every figure below is of the cell as drawn.

The schematic, xschem/ibrel_dfbbp_lc_1.sch, is drawn by xschem/draw.tcl from the gate list xschem/ibrel_dfbbp_lc_1.tcl, with each gate pull-up over pull-down and its devices joined by wires, and ``make`` writes the picture below from it with xschem in batch.

.. image:: ibrel_dfbbp_lc_1_schematic.svg
   :width: 100%

Layout
------

The cell is drawn by layout/ibrel_dfbbp_lc_1.tcl on the template and column shorthand of layout/lib/. From left to right it holds the clock inverter, the master's input gate and feedback, the master's forward gate with the SET_B inverter beside it, the slave's input gate and feedback, the slave's forward gate, the RESET_B inverter, the Q_N inverter and the qi and Q inverters. It is 29 sites wide (13.34 um), the template's limit, against the 26 sites of dfbbp_1 that the plan aims at; the miss stands in signoff/pending.

Its five met1 tracks sit lower than those of the enable cells (0.50, 0.87, 1.43, 1.80 and 2.195 um), so that a poly contact fits beside each 0.36 um nfet below the CLK track. CLK and ckb take the second and third tracks from the clock inverter to the slave's feedback. m2 leaves the master's forward gate on the lowest track, under the SET_B inverter, to the slave's input gate, and the p-side node of that gate crosses on the top track. RESET_B runs from the master's forward gate on the fourth track, steps up to the top track past the SET_B inverter, and comes down again once SET_B, which runs on the fourth track to the slave, has turned down onto the CLK track after CLK ends. The master's input gate takes the CLK phase of its pfet on a poly bridge to the clock inverter's gate, and the slave's feedback carries its pfet's gate right to a contact of its own on the CLK track. Gates that stand between two li1 spines take their poly contact off their axis, toward the side without one.

Set and reset bench
-------------------

Sign-off runs three decks on the extracted netlist at tt_025C_1v80 and ss_100C_1v60, with 5 fF on Q and on Q_N and CLK running at 100 MHz. Each figure is the output voltage as a fraction of VPWR, and each of the 34 has a spec row in signoff/ibrel.toml, at least 0.9 for a high and at most 0.1 for a low.

.. list-table::
   :header-rows: 1

   * - bench
     - sequence
     - figures
   * - ibrel_dfbbp_lc_1_edges
     - SET_B low from 12 to 18 ns over the edge at 15 ns with D = 0; D = 1 from 30 ns; RESET_B low from 42 to 48 ns over the edge at 45 ns with D = 1
     - Q high before and after the edge under SET_B, held after the release and low after the next edge; Q high after D = 1 is loaded; Q low before and after the edge under RESET_B, held after the release and high after the next edge
   * - ibrel_dfbbp_lc_1_release_reset
     - both low until 37.5 ns; RESET_B released at 37.5 ns with CLK high; SET_B released at 62.5 ns with CLK low; the edge at 65 ns loads D = 0
     - Q high and Q_N low with both low; Q high with SET_B alone; Q still high after both are released; Q low after the edge
   * - ibrel_dfbbp_lc_1_release_set
     - both low until 37.5 ns; SET_B released at 37.5 ns with CLK high; RESET_B released at 62.5 ns with CLK low; the edge at 65 ns loads D = 1
     - Q high and Q_N low with both low; Q low with RESET_B alone; Q still low after both are released; Q high after the edge

Every row holds Q_N to the opposite rail as well. All 34 rows pass at both corners (``signoff sim`` of each bench on the commit that added the cell).

Before layout, ``make bench`` runs benches/ibrel_dfbbp_lc_1_function.sp on the schematic netlist at tt, 1.8 V and 25 C: 26 edges with D changing, each pin alone asserted with CLK high and with CLK low after an edge that loaded the other level, and both pins asserted and released in either order. All 27 samples of Q pass.

Size
----

.. list-table::
   :header-rows: 1

   * - cell
     - width (um)
     - area (um2)
     - transistors
   * - ibrel_dfbbp_lc_1
     - 13.34 (29 sites)
     - 36.3
     - 36
   * - sky130_fd_sc_hd__dfbbp_1
     - 11.96 (26 sites)
     - 32.5
     - 40

Our width is the SIZE of lef/ibrel_dfbbp_lc_1.lef and our area its product with the row height. Our transistor count is that of the LVS netlist that ``make netlists`` writes. The kit's area is that of its tt_025C_1v80 Liberty, and its transistor count that of its SPICE netlist. The cell has four transistors fewer than dfbbp_1 and is 12% larger: its 36 devices in rows alone need 23.3 sites, and the wiring takes the rest.

Energy, timing and short pulses
-------------------------------

On the energy bench, with every circuit extracted alike, the cell's total clock energy with D static is 36.6 fJ at tt_025C_1v80 and 28.9 fJ at ss_100C_1v60, 0.753 and 0.746 of dfbbp_1's, and with D toggling, clock pin and internal together, 0.788 of dfbbp_1's at both corners. It lies within the plan's lc bound (at most 0.8 with D static and below 1.0 with D toggling), so it may ship beside dfbbp_1, and sign-off holds both ratios at each corner through the spec rows ibrel_dfbbp_lc_1_clock_energy_vs_dfbbp_1 and ibrel_dfbbp_lc_1_clock_energy_toggling_vs_dfbbp_1. The saving is inside the cell: its internal energy with D static is 16 to 17 fJ against 42 fJ at tt_025C_1v80. CLK drives half the clocked devices directly, so its CLK pin is 5.94 fF against 2.06 fF, and the 19.3 fJ that the clock net spends on it, against 6.7 fJ, is counted in the total.

That pin costs speed. The clock to Q, the greater of rise and fall, is 578 ps at tt_025C_1v80 and 1090 ps at ss_100C_1v60, 0.997 and 1.160 times dfbbp_1's, and the setup, the greater of D rising and D falling, is 1.75 and 1.56 times dfbbp_1's. The clock to Q at ss is over the aim of 1.1 that the enable cells carry, and stands in signoff/pending. These figures are from the document Energy and timing against the kit, made by ``make energy`` on commit 5006f6f.

At ss_100C_1v60 the cell takes shorter RESET_B pulses with CLK low (362 ps against 416 ps), shorter SET_B pulses (317 and 499 ps with CLK high and low, against 431 and 522 ps) and a SET_B release right at the clock edge (0 ps against 219 ps), and its RESET_B removal equals dfbbp_1's (0 ps). It needs longer CLK pulses, 461 ps low and 416 ps high against 416 and 340 ps, and a RESET_B pulse with CLK high of 781 ps against 370 ps: with CLK high the reset must set m2 and the master's feedback and pass the open slave input gate before the cell holds it. Both misses stand in signoff/pending. The document Short pulses, reset removal and hold under a slow clock gives every figure and its definition, from ``make probe`` on commit 5006f6f.

Margins
-------

The plan asks that every ratioed or contended node of the laid-out cell be judged again on the extracted netlist with the study's margin. The cell has none: each node is driven by a static CMOS gate, or by a transmission gate whose opposing driver, the latch's feedback, is clocked off while the gate is open, as the gate list shows. No margin run was made for this cell.

In the block
------------

The routed block holds eight instances as its trace register, which samples count XOR flags at each edge (the document Routed block). In a ``make block`` run on the sources of commit 5006f6f they stood in both flips, beside the kit's tap cell, fill cells, kit logic and ibrel_edfrtp_1, though not beside each other or ibrel_edfbbp_1, which sign-off's abutment check covers. Sign-off's routed check passed on the block in the CI run at commit 71daa16, with LVS matching 2,734 devices.
