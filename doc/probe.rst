Short pulses, reset removal and hold under a slow clock
=======================================================

The bench measures, on the netlists that ``signoff extract`` writes, how short a pulse the cells take and how late a set or reset release the clock edge still obeys, beside the kit cells a designer would otherwise use. It runs benches/probe.tcl on the energy bench's deck template, supply and input ramps (122.5 ps from 20% to 80%, 5 fF on Q), one job per circuit, condition and figure, with ``make probe``. Every figure is found by bisection to 10 ps between a setting at which the circuit fails and one at which it works, with at most twelve trials after the two ends; an end that does not fail or work as it should stops the job with an error.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - clk low
     - shortest CLK low pulse after which the next rising edge stores a D that changed while CLK was high, the worse of D rising and D falling; DE is high
   * - clk high
     - shortest CLK high pulse after which Q keeps the D that the rising edge stored, the worse of D rising and D falling
   * - reset clk high, reset clk low, reset clk low de high, reset clk low de low
     - shortest RESET_B low pulse that clears Q = 1 for good, 3 ns after the pulse, with CLK and DE held as named; DE is high where the name does not say, and a circuit without DE is benched with CLK alone
   * - set clk high, set clk low
     - shortest SET_B low pulse that sets Q = 0 for good, 3 ns after the pulse, with CLK held as named
   * - removal
     - earliest release of RESET_B after a rising CLK edge (D = 1, Q cleared) at which Q stays 0, so the edge is ignored; 0 ps is a release at the CLK 50% point
   * - set removal
     - earliest release of SET_B after a rising CLK edge (D = 0, Q set) at which Q stays 1
   * - hold fall clock 1500, hold fall clock 3000
     - hold time of a falling D after CLK reaches 50%, with a CLK transition of 1.5 ns and 3 ns from 20% to 80%; the energy bench's hold search on a 10% push-out of clock to Q

Every figure is better when it is smaller, and an Ibrel figure above its twin's is a miss that stands in signoff/pending. The hold rows answer the question how large a clock transition the cell holds under: at the kit Liberty's largest transition index, 1.5 ns, ibrel_edfrtp_1 needs D held longer than edfxtp_1 does, and the gap stays at 3 ns. tests/probe.test checks the bisection on a stand-in circuit, and checks one figure of each kind on an extracted kit cell against a deck written by hand: the hand deck must work at 1.15 times the figure (the figure plus 150 ps for removal) and fail at 0.85 times it (less 150 ps).

.. include:: probe_figures.rst
