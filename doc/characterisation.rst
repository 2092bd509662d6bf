Characterisation
================

char/char.tcl characterises each cell of the library list at tt_025C_1v80 and ss_100C_1v60 on the netlist that ``signoff extract`` writes from its layout, with the model header that sign-off writes, and char/liberty.tcl turns the results into lib/ibrel__tt_025C_1v80.lib and lib/ibrel__ss_100C_1v60.lib. Every table takes its indices from the kit cell that the cell replaces (dfrtp_1 for ibrel_edfrtp_1, dfbbp_1 for the two cells with set and reset): seven input transitions by seven loads for delays, seven transitions for input energy, and three transitions by three for constraints. ``make liberty`` runs one job per cell, corner and part, each one ngspice process, and merges one fragment per cell and corner.

Parts
-----

.. list-table::
   :header-rows: 1

   * - part
     - what it runs
     - Liberty
   * - delays
     - a reset, clock edges that load 1, 0 and 1, then SET_B and RESET_B asserted alone in every side state of CLK, D and DE, at each transition and load, the slowest state kept for each arc
     - cell_rise, cell_fall, rise_transition and fall_transition of rising_edge, clear and preset arcs to Q and Q_N, and internal power of each output event less leakage and the C V^2 of each output that rises
   * - pins
     - each input toggled where no output moves, at each transition
     - capacitance from the charge into the pin over the swing at the middle transition, and rise and fall internal power
   * - leakage
     - every input state with each stored level it can hold, each held 5 us before its current is read
     - leakage_power with its when condition, and cell_leakage_power as their mean
   * - constraints
     - setup and hold of D and DE, recovery and removal of SET_B and RESET_B, non_seq setup and hold between them, and the least pulse widths of CLK high and low and of SET_B and RESET_B low, each in the side states of the next table
     - setup_rising, hold_rising, recovery_rising, removal_rising, non_seq_setup_rising, non_seq_hold_rising and min_pulse_width tables

A constraint is searched in each of its side states, and the table states the greatest value, which is the least safe, since every setting grows toward safety.

.. list-table::
   :header-rows: 1

   * - constraint
     - side states
   * - setup and hold of D
     - one, with Q holding the other level than the one D turns to and DE high
   * - setup and hold of DE
     - two, with 0 stored and D at 1, and with 1 stored and D at 0
   * - recovery and removal of SET_B and RESET_B
     - two, with CLK low until the edge, and with CLK rising and falling once while the pin is held; D is at the level the pin does not force
   * - pulse width of CLK high and low
     - two, the pulse loading 0 and loading 1
   * - pulse width of SET_B and RESET_B low
     - every level of CLK, D and DE after an edge that loads the other level, CLK low and CLK high giving one table each, of which the Liberty states the greater
   * - non_seq setup and hold
     - one, with both pins low from the start and CLK and D low

Each constraint search runs in one ngspice process. It tries both ends of its bracket, and fails if the short end works or the long end does not, then halves the bracket of the capture limit L, and of the 10% push-out point P where Q moves at the edge, until each is within 0.1 ps or 2% of its value. It fails if a bracket is still open after 24 trials. A value is stated where it works, at or above L, and is disturbed 30% short of itself, at or below the greatest failing setting with 2% to spare. P is stated where it is such a value, the greatest such value where P lies beyond it, and the middle of them where the constraint has no push-out. The Liberty writer checks every stated value against both conditions again on the search's own results before it writes the cell, and fails on any that misses. A pulse shorter than its input ramp is drawn as a triangle that turns back before the far rail, so that the slow transitions, at which the kit states the ramp itself, are searched as well.

Tests
-----

tests/char.test runs the characteriser on a stand-in whose Q never moves (a delay run and a search must fail), checks the search's results for an end that works or fails where it should not, a bracket left open and a missing or garbled figure, holds the stated value to both conditions with values just past each, keeps the worse of two pulse tables and of two side states in both orders, checks the events of each side state of DE, SET_B and RESET_B, and counts the leakage states of a two-pin cell with either pin dominant. Against decks written apart from the characteriser, on kit cells extracted by ``signoff extract``, one CLK to Q point of dfrtp_1 agrees within 2 ps (371.4 ps against 370.9 ps at tt), and the non_seq setup of RESET_B on dfbbp_1 at 10 ps transitions works at its value and is disturbed 30% short of it. Sign-off does not simulate non_seq entries, so that second deck is their only check.

Results
-------

The Liberty in lib/ comes from the ``make liberty`` run of the commit that added the second side states of DE, SET_B and RESET_B. That run took 13 min on 8 jobs and 97 min of processor time. A ``signoff run --only liberty,logic,arcs,rebuilt,spec`` on it passed every item of logic (21) and of arcs (248): each delay and slew table at its grid point and bends, every setup, hold, recovery, removal and pulse width working at its value and disturbed 30% short, and the capacitances, leakage and energies within their factor. Liberty was read by OpenSTA and Yosys; its one open item is that the Verilog models have no specify delays (``verilog:specify`` in signoff/pending).

The second side states move these values, among others.

.. list-table::
   :header-rows: 1

   * - cell
     - constraint
     - corner
     - CLK and pin transitions
     - one side state (ps)
     - worst side state (ps)
   * - ibrel_edfrtp_1
     - DE setup, rising
     - tt_025C_1v80
     - 10 ps
     - 150.9
     - 257.0
   * - ibrel_edfrtp_1
     - DE setup, rising
     - ss_100C_1v60
     - 10 ps
     - 360.9
     - 562.2
   * - ibrel_edfbbp_1
     - DE setup, rising
     - tt_025C_1v80
     - 10 ps
     - 173.9
     - 268.6
   * - ibrel_edfbbp_1
     - DE setup, falling
     - tt_025C_1v80
     - 0.5 ns
     - 328.6
     - 418.6
   * - ibrel_dfbbp_lc_1
     - RESET_B recovery
     - ss_100C_1v60
     - 2.5 ns
     - -16.5
     - -9.5

The benches ibrel_edfrtp_1_stated, ibrel_edfbbp_1_stated and ibrel_dfbbp_lc_1_stated (benches/stated.tcl) try stated values in the second side states on decks written apart from the characteriser, and sign-off holds their eight spec rows at both corners. Each reads its value from the committed Liberty at one grid point: the DE rising setup at 10 ps transitions, and the DE falling setup and the recoveries after a clock edge at the middle transitions of the table.

The first run of the characteriser found three faults that the characteriser now avoids: SET_B and RESET_B arcs were measured in one side state where sign-off takes the slowest, the CLK low pulse was searched for loading 1 only where loading 0 needs longer, and the output energy of an event counted the load of the other output where it rose.

Faults
------

``enable_swap`` swaps D and DE in the schematic and the layout of ibrel_edfrtp_1, which LVS cannot see, and must fail logic. ``recovery_swap`` patches the characteriser to time the recovery of ibrel_edfbbp_1 from a point half a unit (1 ns at the fastest slews) before the CLK edge, as if from another edge, characterises those tables again and must fail arcs.
