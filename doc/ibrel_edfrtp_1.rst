ibrel_edfrtp_1
==============

ibrel_edfrtp_1 is a rising-edge D flop with a data enable and an asynchronous active-low reset. On a rising edge of CLK it stores D while DE is high and keeps its state while DE is low, so ``next_state = (D&DE) | (IQ&!DE)``. While RESET_B is low, Q is 0 whatever CLK and DE do. The kit has this function only without the reset (edfxtp_1) or without the enable (dfrtp_1).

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
   * - RESET_B
     - input
     - asynchronous reset, active low
   * - Q
     - output
     - stored state
   * - VPWR, VGND, VPB, VNB
     - supply
     - rails and wells, in the kit's names and order

Circuit
-------

The cell is a static transmission-gate master-slave flop, 34 transistors in all. D and DE each drive one inverter, so both pins see gates only. A two-way transmission-gate mux passes the inverted D while DE is high, and the inverted state (the slave's output node) while DE is low. The mux feeds the master's input gate, which is open while CLK is low.

The reset acts in both latch loops. In the slave, the forward gate is a NAND of the stored node and RESET_B, so RESET_B low forces the slave node high and Q low whatever the clock does. In the master, the feedback gate is a clocked NAND of the master output and RESET_B. While CLK is high it holds the master at the value that matches the cleared slave, so that releasing RESET_B with CLK high does not pass an old 1 through the open slave. While CLK is low the master is open to the mux and the slave holds the reset state by itself. The kit's dfrtp_1 splits the reset between its latches the same way. A forward NAND in the master would force the master to the wrong value for the slave, and a forward NOR would need a second reset inverter.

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
   * - master: input gate, inverter, clocked NAND feedback
     - 10
     - 0.36 in the input gate, 0.42 elsewhere
   * - slave: input gate, NAND, clocked feedback
     - 10
     - 0.36 in the input gate, 0.42 elsewhere
   * - output inverter
     - 2
     - nfet 0.65, pfet 1.0

Every nfet narrower than 0.42 um is a special_nfet_01v8 in the schematic, which is what Magic extracts and the only model with a bin there.

Layout
------

The cell is drawn by layout/ibrel_edfrtp_1.tcl on the template of layout/lib/. The script lists the device columns from left to right, and the template places them from the rule table, paints the diffusion, gates and contacts, and adds the rails, wells and implant bands. The wiring is written out by hand in the same script, except for the columns and wiring from the DE inverter to the master's feedback and the clock tracks, which the enable cells share in layout/lib/enable.tcl.

From left to right the cell holds the DE and D inverters with the mux, the clock buffers, the master, the slave and the output inverter. Local nodes that join an nfet and a pfet run on li1. Nets that cross stages run on five met1 tracks between the rails. The two clock nets take the tracks at the two contact levels of the split clock gates, so each clock gate half lands on its own track. In each latch one clocked gate has its halves on the other clock, and its pfet half is carried on a poly jog to the clock track below it. The clock buffers sit between the mux and the master because only two tracks cross them there, which leaves met1 room above the CLK pin for the router. RESET_B runs on its own met1 track from the master to the slave, and that track is part of the pin.

Size
----

.. list-table::
   :header-rows: 1

   * - cell
     - width (um)
     - area (um2)
     - transistors
   * - ibrel_edfrtp_1
     - 13.80 (30 sites)
     - 37.5
     - 34
   * - sky130_fd_sc_hd__edfxtp_1 (no reset)
     - 11.04
     - 30.0
     - 34
   * - sky130_fd_sc_hd__dfrtp_1 (no enable)
     - 9.20
     - 25.0
     - 28

Our area is the figure ibrel_edfrtp_1.area_um2 of ``signoff run signoff/ibrel.toml`` on the landing that compacted the cell to 30 sites, and our width is the SIZE of lef/ibrel_edfrtp_1.lef. Our transistor count is that of the LVS netlist that ``make netlists`` writes. The kit's areas are those of its tt_025C_1v80 Liberty, and its transistor counts are those of its SPICE netlists. The cell is 25% larger than edfxtp_1, which does the same with no reset in the same number of transistors. Ours spaces its devices wider wherever a met1 track comes down to li1 or a crossed clock gate needs its poly jog. On the energy bench, the cell's total clock energy with D static is 50.9 fJ at tt_025C_1v80, which is 0.935 of edfxtp_1's but 1.038 of dfrtp_1's, and its clock to Q is 1.21 times edfxtp_1's. These figures are from the document Energy and timing against the kit, made by ``make energy`` on commit b38260c, and the ratios against dfrtp_1 and against dfrtp_1 with mux2_1 stand in signoff/pending as misses.
