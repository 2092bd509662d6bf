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

The schematic, xschem/ibrel_edfrtp_1.sch, is drawn by xschem/draw.tcl from the gate list xschem/ibrel_edfrtp_1.tcl: each gate stands pull-up over pull-down with its devices joined by wires, the stages run left to right in signal order, and a label names a net only where it crosses stages. ``make`` writes the picture below from the schematic with xschem in batch.

.. image:: ibrel_edfrtp_1_schematic.svg
   :width: 100%

Layout
------

The cell is drawn by layout/ibrel_edfrtp_1.tcl on the template of layout/lib/. The layout library places the n row and the p row as two lists of devices, each from the rule table, and lines a device up with one in the other row only where the script says so. This cell, like ibrel_edfbbp_1, is written in the library's column shorthand, in which each column holds an nfet and a pfet at one x. Beside a gate, a diffusion contact keeps licon.11 at its standard-cell value of 0.05 um, and at a row end or a diffusion break the diffusion encloses the contact by licon.5a (0.04 um) along the row and licon.5c (0.06 um) across it. The wiring is written out in the script, except for the columns and wiring from the DE inverter to the master's feedback and the clock tracks, which the enable cells share in layout/lib/enable.tcl.

From left to right the cell holds the DE and D inverters with the mux, the clock buffers, the master, the slave and the output inverter. Local nodes that join an nfet and a pfet run on li1. Nets that cross stages run on five met1 tracks between the rails. The two clock nets take the tracks at the two contact levels of the split clock gates, so each clock gate half lands on its own track. In each latch one clocked gate has its halves on the other clock, and its pfet half is carried on a poly jog to the clock track below it. RESET_B runs on its own met1 track from the master to the slave, and that track is part of the pin. den joins its two contacts on li1 and DE climbs to the met1 track of the mux's pfet gates beside its pin, so the DE and D inverters stand at the contacted pitch of 0.42 um. sb comes down from its track to the slave's NAND 0.04 um right of the contact, so that the NAND's sa gate keeps its contact a met1 space away.

The cell is 29 sites wide. What holds it above the kit's 24 sites for the same 34 transistors is wiring, not devices. Each node that joins an nfet to a pfet (the transmission-gate nodes dn, m0 and sb in the mux, m0 and ma in the master, mb and sa in the slave, and the inverter outputs den, ckb and ckp) has a li1 spine through the middle of the cell, and a gate beside such a spine cannot take its poly contact on its axis. Most of the 16 columns that stand 0.34 um from their left neighbour, where the rules allow 0.21 um, are held there by such a spine. The clocked gate of each latch whose halves take opposite clocks needs a free column for its poly jog, the master's two parallel pfets from mf to VPWR break the p row once, and the slave's input gate takes the same mb net as the master's output across a diffusion break. The kit's edfxtp_1 avoids most of these spines with a mux of series gates and a clocked-inverter slave, and it places the n and p gates of its crossed clock pair 0.13 um apart with poly contacts beside them.

Size
----

.. list-table::
   :header-rows: 1

   * - cell
     - width (um)
     - area (um2)
     - transistors
   * - ibrel_edfrtp_1
     - 13.34 (29 sites)
     - 36.3
     - 34
   * - sky130_fd_sc_hd__edfxtp_1 (no reset)
     - 11.04 (24 sites)
     - 30.0
     - 34
   * - sky130_fd_sc_hd__dfrtp_1 (no enable)
     - 9.20 (20 sites)
     - 25.0
     - 28
   * - dfrtp_1 and mux2_1, which synthesis builds without our cell
     - 14.72 (32 sites)
     - 36.3
     - 40

Our width is the SIZE of lef/ibrel_edfrtp_1.lef and our area its product with the row height. Our transistor count is that of the LVS netlist that ``make netlists`` writes. The kit's areas are those of its tt_025C_1v80 Liberty, and its transistor counts are those of its SPICE netlists. The cell is 21% larger than edfxtp_1, which does the same with no reset in the same number of transistors, and it equals the dfrtp_1 and mux2_1 pair, where the aim is to be smaller; both misses stand in signoff/pending.

Energy, timing and short pulses
-------------------------------

On the energy bench, with every circuit extracted alike, the cell's total clock energy with D static is 50.7 fJ at tt_025C_1v80 and 40.4 fJ at ss_100C_1v60. That is 0.932 and 0.933 of edfxtp_1's, but 1.035 and 1.038 of dfrtp_1's and 1.034 and 1.038 of the kit-only pair's. Its clock to Q, the greater of rise and fall, is 502 ps at tt_025C_1v80 and 850 ps at ss_100C_1v60, 1.20 and 1.21 times edfxtp_1's where the aim is at most 1.1. These figures are from the document Energy and timing against the kit, made by ``make energy`` on commit c64c21d, and every miss among them stands in signoff/pending.

The cell needs longer CLK and RESET_B pulses than the kit twins, and more hold time under a slow clock: at ss_100C_1v60 its shortest CLK low pulse is 591 ps against edfxtp_1's 431 ps, and its shortest RESET_B pulse with CLK and DE low is 606 ps against dfrtp_1's 378 ps. The document Short pulses, reset removal and hold under a slow clock gives every figure and its definition, from ``make probe`` on the same cell.
