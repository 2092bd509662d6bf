Characterisation
================

char/char.tcl characterises each cell of the library list at tt_025C_1v80 and ss_100C_1v60 on the netlist that ``signoff extract`` writes from its layout, with the model header that sign-off writes, and char/liberty.tcl turns the results into lib/ibrel__tt_025C_1v80.lib and lib/ibrel__ss_100C_1v60.lib. Every table takes its indices from the kit cell that the cell replaces (dfrtp_1 for ibrel_edfrtp_1, dfbbp_1 for the two cells with set and reset): seven input transitions by seven loads for delays and seven transitions for input energy, at each corner as the kit has them, and three transitions by three for constraints. The constraint tables take the kit's typical-corner transitions at both corners.

.. list-table::
   :header-rows: 1

   * - corner
     - delay and energy transitions (ns)
     - constraint transitions (ns)
   * - tt_025C_1v80
     - 0.01 to 1.5
     - 0.01, 0.5, 1.5
   * - ss_100C_1v60
     - 0.01 to 5
     - 0.01, 0.5, 1.5

Every pin states a max_transition of 1.5 ns. The kit's own ss_100C_1v60 constraint tables are indexed at 0.01, 2.5 and 5 ns, which would leave every allowed transition between the first two points, and a hold that grows faster than linearly with the CLK transition would be read up to 36 ps too early there (ibrel_edfrtp_1, 1.5 ns CLK and 10 ps D transitions). ``make liberty`` runs one job per cell, corner and part, each one ngspice process, and merges one fragment per cell and corner.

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

Every run steps through its transients as the truncation error allows, up to 100 ps between points. The delay runs read each 20% to 80% output transition between time points, so they hold the truncation error tighter (ngspice's trtol at 0.1, the other runs 0.5), which keeps the transitions within 2% of a run at 1 ps steps where the looser setting gave them up to 7% long.

A constraint is searched in each of its side states, and the table states the greatest of the values, that of the side state that needs the most, since every setting grows toward safety.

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

The constraint, pin and leakage parts of the Liberty in lib/ come from the ``make liberty`` run of the commit that gave the ss_100C_1v60 constraint tables the typical index. That run took 10 min on 8 jobs and 78 min of processor time; the run before it, with the kit's ss_100C_1v60 index, whose slow transitions need long transients, took 13 min and 97 min. The delay parts come from the runs of the commit that tightened their step control, which left the other parts alone; each took about 1.5 times as long as before, 93 to 245 s with six running at once. A ``signoff run --only liberty,logic,arcs,rebuilt,spec`` on that Liberty passed every item of logic (21) and of arcs (254): each delay and slew table at its grid point and bends, every setup, hold, recovery, removal and pulse width working at its value and disturbed 30% short, and the capacitances, leakage and energies within their factor. Liberty was read by OpenSTA and Yosys; its one open item is that the Verilog models have no specify delays (``verilog:specify`` in signoff/pending).

The second side states move these values, among others. The figures of one side state are those of the Liberty before the change (commit 3d489f1), except the last, which a search with CLK idle alone gave on the typical index.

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
     - 1.5 ns
     - 6.4
     - 15.9

The benches ibrel_edfrtp_1_stated, ibrel_edfbbp_1_stated and ibrel_dfbbp_lc_1_stated (benches/stated.tcl) try stated values on decks written apart from the characteriser, and sign-off holds their 18 spec rows at both corners. Each row reads its value from the committed Liberty as STA interpolates it at given transitions: the DE setups in the second stored state, the recoveries after a clock edge during the reset or set, the hold of a rising D at CLK transitions of 1.5, 1.0 and 0.255 ns, the last two between grid points, and one output transition of each cell at 0.5 fF against a run at 1 ps steps. In that run the stated transitions lie 0.7% to 1.6% above the simulated ones, where they lay 4.8% to 7.2% above before the delay runs' step control was tightened.

The first run of the characteriser found three faults that the characteriser now avoids: SET_B and RESET_B arcs were measured in one side state where sign-off takes the slowest, the CLK low pulse was searched for loading 1 only where loading 0 needs longer, and the output energy of an event counted the load of the other output where it rose.

Between grid points
-------------------

STA reads a constraint between grid points by linear interpolation, and a constraint that bends between them is read too early. ``make between`` (benches/between.tcl) searches the capture limit of every side state at the midpoints of each table's index, 16 points of a table of two indices and 2 of one, as the characteriser searches the grid points, and sets the value interpolated from the committed Liberty against the greatest limit there. A value more than 5% or 2 ps below the limit is a miss. The document Constraints between grid points gives the least margin of every table from the run named in it.

In that run the ss_100C_1v60 tables of the hold of D, whose slow-clock figures were read up to 36 ps too early on the kit's index, hold within 0.2 ps of the limit. Three ss_100C_1v60 tables still miss: the non_seq hold of RESET_B and setup of SET_B of ibrel_edfbbp_1 by 3.7 ps at a limit of 70.3 ps, and the RESET_B removal of ibrel_dfbbp_lc_1 by 6.0 ps. At tt_025C_1v80, whose tables are those of the kit's index as before, eleven tables miss, the worst the SET_B removal of ibrel_dfbbp_lc_1 by 20.6 ps and the hold of a rising D of ibrel_edfbbp_1 and ibrel_edfrtp_1 by 9.2 and 8.3 ps at a 0.255 ns CLK transition. These misses stand in signoff/pending. Stating safe values between grid points needs the midpoint searches in every ``make liberty``, which the characteriser does not run yet.

Faults
------

``enable_swap`` swaps D and DE in the schematic and the layout of ibrel_edfrtp_1, which LVS cannot see, and must fail logic. ``recovery_swap`` patches the characteriser to time the recovery of ibrel_edfbbp_1 from a point half a unit (1 ns at the fastest slews) before the CLK edge, as if from another edge, characterises those tables again and must fail arcs.
