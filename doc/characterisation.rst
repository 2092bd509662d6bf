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
     - setup and hold of D and DE, recovery and removal of SET_B and RESET_B, non_seq setup and hold between them, and the least pulse widths of CLK high and low and of SET_B and RESET_B low, in every side state that moves the result
     - setup_rising, hold_rising, recovery_rising, removal_rising, non_seq_setup_rising, non_seq_hold_rising and min_pulse_width tables

Each constraint search runs in one ngspice process. It tries both ends of its bracket, and fails if the short end works or the long end does not, then halves the bracket of the capture limit L, and of the 10% push-out point P where Q moves at the edge, until each is within 0.1 ps or 2% of its value. It fails if a bracket is still open after 24 trials. A value is stated where it works, at or above L, and is disturbed 30% short of itself, at or below the greatest failing setting with 2% to spare. P is stated where it is such a value, the greatest such value where P lies beyond it, and the middle of them where the constraint has no push-out. The Liberty writer checks every stated value against both conditions again on the search's own results before it writes the cell, and fails on any that misses. A pulse shorter than its input ramp is drawn as a triangle that turns back before the far rail, so that the slow transitions, at which the kit states the ramp itself, are searched as well.

Tests
-----

tests/char.test runs the characteriser on a stand-in whose Q never moves (a delay run and a search must fail), checks the search's results for an end that works or fails where it should not, a bracket left open and a missing or garbled figure, holds the stated value to both conditions with values just past each, keeps the worse of two pulse tables in both orders, and counts the leakage states of a two-pin cell with either pin dominant. Against decks written apart from the characteriser, on kit cells extracted by ``signoff extract``, one CLK to Q point of dfrtp_1 agrees within 2 ps (371.4 ps against 370.9 ps at tt), and the non_seq setup of RESET_B on dfbbp_1 at 10 ps transitions works at its value and is disturbed 30% short of it. Sign-off does not simulate non_seq entries, so that second deck is their only check.

Results
-------

In a ``signoff run --only liberty,logic,arcs,rebuilt`` on the Liberty of the working tree that became the commit adding the characteriser, every item of logic passed, and every arcs item passed: each delay and slew table at its grid point and bends, every setup, hold, recovery, removal and pulse width working at its value and disturbed 30% short, and the capacitances, leakage and energies within their factor. Liberty was read by OpenSTA and Yosys; its one open item is that the Verilog models have no specify delays (``verilog:specify`` in signoff/pending). That run of ``make liberty`` took 14 min on 8 jobs and 108 min of processor time. In the CI run at commit e042ed8, the Liberty stage of ``make test`` took 811 s on 8 cores, and sign-off passed logic (21 items), arcs (248 items), rebuilt and all seven faults, with liberty open on the specify delays alone.

The first run before that found three faults that the characteriser now avoids: SET_B and RESET_B arcs were measured in one side state where sign-off takes the slowest, the CLK low pulse was searched for loading 1 only where loading 0 needs longer, and the output energy of an event counted the load of the other output where it rose.

Faults
------

``enable_swap`` swaps D and DE in the schematic and the layout of ibrel_edfrtp_1, which LVS cannot see, and must fail logic. ``recovery_swap`` patches the characteriser to time the recovery of ibrel_edfbbp_1 from a point half a unit (1 ns at the fastest slews) before the CLK edge, as if from another edge, characterises those tables again and must fail arcs.
