ibrel_edfbbp_1
==============

ibrel_edfbbp_1 is a rising-edge D flop with a data enable, an asynchronous active-low set and an asynchronous active-low reset, and complementary outputs. On a rising edge of CLK it stores D while DE is high and keeps its state while DE is low, so ``next_state = (D&DE) | (IQ&!DE)``. While SET_B is low, Q is 1, and while RESET_B is low, Q is 0, whatever CLK and DE do. The reset dominates: with both low, Q is 0 and Q_N is 1. The kit has no flop with enable, set and reset. Its dfbbp_1 has set and reset without the enable, and it is set dominant.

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
   * - DE
     - input
     - data enable, active high
   * - SET_B
     - input
     - asynchronous set, active low
   * - RESET_B
     - input
     - asynchronous reset, active low, dominant over SET_B
   * - Q
     - output
     - stored state
   * - Q_N
     - output
     - inverse of Q, 1 while both SET_B and RESET_B are low
   * - VPWR, VGND, VPB, VNB
     - supply
     - rails and wells, in the kit's names and order

The SPICE port order is the kit's, CLK D DE RESET_B SET_B VGND VNB VPB VPWR Q Q_N.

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
     - 0
     - 1

When one pin is released before the other, the cell goes to the state of the pin still asserted. Releasing RESET_B first sets Q, and releasing SET_B first leaves Q cleared. A release of both pins at the same instant is not modelled: the final state then depends on which pin crosses its threshold first.

Circuit
-------

The cell is the static transmission-gate master-slave flop of ibrel_edfrtp_1 with a set added in both latches and a second output, 42 transistors in all. D and DE each drive one inverter, and a two-way transmission-gate mux passes the inverted D while DE is high and the slave's node sb (the inverse of Q) while DE is low. The mux feeds the master's input gate, which is open while CLK is low.

Each latch has one gate that the set forces and one that the reset forces. In the master, the forward gate is a NAND of the master node and SET_B, so SET_B low drives mb high whatever the clock does. The master's feedback is the clocked NAND of mb and RESET_B of ibrel_edfrtp_1, which holds the master cleared while CLK is high. In the slave, the forward gate is the NAND of sa and RESET_B, so RESET_B low drives sb high and Q low in every state of the clock and of SET_B. That NAND is what makes the reset dominant. The slave's feedback is a clocked NAND of sb and SET_B, whose SET_B pfet pulls sa up directly and not through the clocked pfet. With CLK high the slave is open to mb, which the master's NAND drives high at the same time, so the two never fight.

With both pins low, sa and sb are both high, and neither latch holds a consistent state. The slave node sb gives Q = 0, and a small inverter drives a second inverter for Q_N, so Q_N follows sb and is 1. Q_N cannot come from sa, which is high in that state.

.. list-table::
   :header-rows: 1

   * - stage
     - devices
     - sizes (W in um, L 0.15 um)
   * - clock buffers, CLK to ckb to ckp
     - 4
     - nfet 0.42, pfet 0.64
   * - D and DE inverters
     - 4
     - 0.42 and 0.42
   * - enable mux, transmission gates
     - 4
     - special_nfet 0.36, pfet 0.42
   * - master: input gate, NAND of ma and SET_B, clocked NAND feedback
     - 12
     - 0.36 in the input gate, 0.42 elsewhere
   * - slave: input gate, NAND of sa and RESET_B, clocked NAND feedback
     - 12
     - 0.36 in the input gate, 0.42 elsewhere
   * - outputs: Q inverter, inverter to sq, Q_N inverter from sq
     - 6
     - nfet 0.65 and pfet 1.0 at Q and Q_N, 0.42 at sq

Every nfet narrower than 0.42 um is a special_nfet_01v8 in the schematic, as in ibrel_edfrtp_1.

The schematic, xschem/ibrel_edfbbp_1.sch, is drawn by xschem/draw.tcl from the gate list xschem/ibrel_edfbbp_1.tcl, with each gate pull-up over pull-down and its devices joined by wires, and ``make`` writes the picture below from it with xschem in batch.

.. image:: ibrel_edfbbp_1_schematic.svg
   :width: 100%

Layout
------

The cell is drawn by layout/ibrel_edfbbp_1.tcl on the template of layout/lib/, in the layout library's column shorthand, and it shares with ibrel_edfrtp_1 the columns and wiring from the DE inverter to the master's feedback, which layout/lib/enable.tcl holds. From left to right it holds the DE and D inverters with the mux, the clock buffers, the master, the slave and the three output inverters. It is 38 sites wide: the library's contact enclosures by direction and licon.11 at its standard-cell value, and the DE and D inverters at the contacted pitch, took one site from the 39 it was first drawn at. The cell is not yet redrawn, and at 38 sites it cannot be placed in the top and bottom rows of the ORFS tap pattern, whose gaps are 29 sites. Its 42 devices in rows alone, with the fewest diffusion breaks and no wiring, need 25.9 sites as layout/study/rows_width.tcl places layout/study/ibrel_edfbbp_1_rows.tcl. Five nodes of the p row (m0, mf, mb, sa and sb) each join three devices, which forces five diffusion breaks. That leaves 1.4 um for all the wiring within 29 sites, where ibrel_edfrtp_1 spends 3.4 um beyond its own rows (9.9 um placed alone, 13.34 um drawn), so the template's 29 sites need a latch with fewer such nodes, as the kit gets by inverting RESET_B, more than a denser drawing.

Six nets cross from the master to the slave, and the cell has five met1 tracks, so mb crosses on diffusion. The master's NAND ends on an mb contact that its n row shares with the slave's input gate, and a short li1 jog brings mb to the p half. The set then takes the third track from the master's NAND to the slave's feedback, the reset runs on the lowest track as in ibrel_edfrtp_1, and the two clocks and sb keep theirs. The order of the series nfets in the master's NAND is SET_B next to mb and ma next to VGND, so that the ma gate lies left of the SET_B gate and the two nets share the third track end to end. In the slave, sa leaves the input gate on li1 just above the third track and comes down onto the ckb track once the last clocked gate is passed.

Reset dominance bench
---------------------

Sign-off runs two decks on the extracted netlist at tt_025C_1v80 and ss_100C_1v60, with 5 fF on Q and on Q_N, CLK running at 100 MHz, DE high and D held opposite to the forced state. Each figure is the output voltage as a fraction of VPWR, and each has a spec row in signoff/ibrel.toml, at least 0.9 for a high and at most 0.1 for a low.

.. list-table::
   :header-rows: 1

   * - bench
     - sequence
     - figures
   * - ibrel_edfbbp_1_release_reset
     - both low until 37.5 ns; RESET_B released at 37.5 ns with CLK high; SET_B released at 62.5 ns with CLK low; the edge at 65 ns loads D = 0
     - Q low and Q_N high with both low; Q high with SET_B alone; Q still high after both are released; Q low after the edge
   * - ibrel_edfbbp_1_release_set
     - both low until 37.5 ns; SET_B released at 37.5 ns with CLK high; RESET_B released at 62.5 ns with CLK low; the edge at 65 ns loads D = 1
     - Q low and Q_N high with both low; Q low with RESET_B alone; Q still low after both are released; Q high after the edge

Every row of both benches holds Q_N to the opposite rail as well. No cell sets sign-off's ``vectors``, so sign-off's re-simulation of the constraints stays on once the cell has Liberty.

Size
----

.. list-table::
   :header-rows: 1

   * - cell
     - width (um)
     - area (um2)
     - transistors
   * - ibrel_edfbbp_1
     - 17.48 (38 sites)
     - 47.5
     - 42
   * - sky130_fd_sc_hd__dfbbp_1 (no enable, set dominant)
     - 11.96 (26 sites)
     - 32.5
     - 40
   * - sky130_fd_sc_hd__edfxtp_1 (no set or reset)
     - 11.04 (24 sites)
     - 30.0
     - 34
   * - dfbbp_1, mux2_1 and nand2b_1, which synthesis builds without our cell
     - 
     - 50.1
     - 

Our width is the SIZE of lef/ibrel_edfbbp_1.lef and our area its product with the row height. Our transistor count is that of the LVS netlist that ``make netlists`` writes. The kit's areas are those of its tt_025C_1v80 Liberty, and its transistor counts are those of its SPICE netlists. The cell is 46% larger than dfbbp_1 for two transistors more, and only 5% smaller than the three kit cells it replaces. At 38 sites it is wider than the template's 29, which the test of every committed LEF holds it to, and it is not yet redrawn; both stand in signoff/pending.

Energy, timing and short pulses
-------------------------------

On the energy bench, with every circuit extracted alike, the cell's total clock energy with D static is 52.0 fJ at tt_025C_1v80 and 41.4 fJ at ss_100C_1v60. That is 0.955 and 0.956 of edfxtp_1's, but 1.070 and 1.071 of dfbbp_1's and 1.069 and 1.071 of the kit-only register's. Its clock to Q, the greater of rise and fall, is 592 ps at tt_025C_1v80 and 1015 ps at ss_100C_1v60, 1.02 and 1.08 times dfbbp_1's, within the aim of 1.1. These figures are from the document Energy and timing against the kit, made by ``make energy`` on commit c64c21d, and the energy misses stand in signoff/pending.

The cell needs longer CLK and RESET_B pulses than dfbbp_1 and a later RESET_B release after a clock edge: at ss_100C_1v60 its shortest RESET_B pulse is 568 ps with CLK high and 751 ps with CLK and DE low, against 370 and 416 ps, and a release up to 477 ps after the CLK edge still lets that edge load D, where dfbbp_1 stays cleared from a release at the edge. The document Short pulses, reset removal and hold under a slow clock gives every figure and its definition, from ``make probe`` on the same cell.
