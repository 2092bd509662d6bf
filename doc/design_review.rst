Design review findings
======================

Ibrel is a library of low-energy flip-flops that sit in sky130_fd_sc_hd rows. The design review of its plan came before any cell was drawn. Where the part that covers a finding is not built yet, the step of the plan's order of work that brings it is named, with the row that stands for it in signoff/pending.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 27 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - xschem in batch writes the top cell's ``.subckt`` line as a comment, and with an empty HOME it cannot find the kit's symbols. LVS and ``signoff extract`` then see no cell.
     - blocks
     - We netlist with ``top_is_subckt`` set, through a project xschemrc that adds the kit's xschem library, with HOME in a folder under build/. The port order is that of the pin instances, which follows the kit.
     - The netlist step of ``make`` (build/netlist), which stops when the ``.subckt`` line is missing, and lvs in ``signoff run``.
   * - R2
     - Magic extracts a 0.36 um nfet as special_nfet_01v8, but the plain xschem symbol writes nfet_01v8, which has no model bin below 0.42 um. A schematic simulation stops on a missing model name.
     - blocks
     - Every nfet narrower than 0.42 um is drawn as special_nfet_01v8 in the schematic, as the cell template says.
     - ``make bench``, which simulates the schematic netlist of each cell with the combined models and checks Q at every sample (benches/function.tcl, with its tests in tests/function.test). Sign-off's lvs takes special_nfet_01v8 as nfet_01v8, so it does not cover this finding. A copy of the netlist with the four 0.36 um devices as nfet_01v8 fails the bench on the missing model name, and that output is the case tests/cases/function_modelname.txt.
   * - R3
     - The planned rule-table test would fail on the installed tech file. li.6 has two identical lines, diff/tap.2 is a pair of edge4way lines, LU.2 and LU.3 keep the tap reach in grow chains, some ids have prefixes or dots, and some keywords carry no message.
     - blocks
     - The parser reads edge4way and cifmaxwidth lines, counts identical lines once, sums the tap reach from the grow chains against 15 um, accepts the wider id forms, lists message-less keywords and takes the unit from the style's scale.
     - rules/deck.tcl reads the drc section this way, and tests/rules.test holds the rule table to the installed deck with cases for each shape: values just past poly.2, li.6 and the tap reach, two lines with different values in both orders, identical lines, a renamed message, and an id of no known shape, an unknown keyword, a missing section, a missing file and an uninstalled kit, each failing. The deck's one message without its closing quote (capm.7) is read as Magic reads it, to the end of the line. The document Rule table against the kit gives every row with its deck lines.
   * - R4
     - A ``vectors`` sequence on ibrel_edfbbp_1 would turn off sign-off's re-simulation of its constraints and pulse widths, so a swapped recovery edge would pass.
     - wrong result
     - No cell sets ``vectors``. The release order of SET_B and RESET_B is shown by a bench on the extracted netlist with spec rows, and a release at the same instant is not modelled.
     - No cell sets ``vectors`` in the sign-off configuration, so arcs in ``signoff run`` re-simulates the constraints of each cell once it has Liberty. The release order is shown by the benches ibrel_edfbbp_1_release_reset and ibrel_edfbbp_1_release_set, whose 16 spec rows the spec check of ``signoff run`` holds on the extracted netlist at tt_025C_1v80 and ss_100C_1v60. The document of ibrel_edfbbp_1 says that a release at the same instant is not modelled. The fault ``recovery_swap`` patches the characteriser to take the recovery of ibrel_edfbbp_1 from the wrong CLK edge, and must fail the arcs item of that recovery.
   * - R5
     - Clock-pin energy taken as the charge into CLK over a whole cycle comes out near zero, because the charge flows back on the falling edge.
     - wrong result
     - Clock-pin energy is VDD times the charge into CLK as the document Energy and timing against the kit defines it, from the start of each rising ramp to the start of the next falling ramp, and a known capacitor in place of the cell must give C V^2.
     - The energy bench (benches/energy.tcl) integrates that charge. Test energy-5.1 of tests/energy.test puts 2 fF in place of the CLK pin and holds the figure to C V^2 within 2%.
   * - R6
     - The lc exemption in the duplicate test looked only at D static, so a conditional-clocking cell passed by construction while costing more with D toggling.
     - wrong result
     - An lc cell joins the library only while its total clock energy is at most 0.8 of its kit twin's with D static and below 1.0 with D toggling, at tt and at ss.
     - Not built yet. The duplicate test with cases on both sides of each bound comes in step 7, as ``energy:duplicate-test``, and each lc cell has its own row.
   * - R7
     - About 1,600 transients per cell and corner, with about 11 s of model loading in every ngspice process, cost three times the characterisation budget, and 13 cells at two corners overrun an hour of CI on two cores.
     - blocks at growth
     - The budget is a count of transients. Decks include the combined models directly, one process runs a whole sweep, constraints use a bracketed secant search, Liberty is merged from one fragment per cell and corner, and ff is priced before it is added.
     - The stage times that the CI script prints on every run. The transient target is not built yet, as ``budget:transients`` and ``corner:ff_n40C_1v95``; the characteriser's stage is timed as ``liberty``.
   * - R8
     - Magic grows nsdm, psdm and hvtp only around devices, so the implant edges stop inside the cell and nsdm.1, psdm.1 and hvtp.2 fail against a neighbour.
     - costly
     - The drawing scripts paint full-width mask-hint bands at the kit's edges, measured from the kit's layouts.
     - drc and abutment in ``signoff run`` against sky130_fd_sc_hd__tapvpwrvgnd_1 and sky130_fd_sc_hd__dfbbp_1, and tests/edges.test.
   * - R9
     - A ratioed or contended write that fails in 1% of instances still passes all of 30 mismatch samples about three times in four.
     - wrong result
     - A contended node is judged by a margin whose mean less 4.5 sigma over 30 fixed-seed samples must stay above zero.
     - The topology study (``make study``, benches/study.tcl) judges every ratioed or charge-shared node of its candidates by the mean less 4.5 sigma of 30 fixed-seed mismatch samples, one instance each in a single deck, at ss, ff, sf and fs at the supply and temperature extremes. Tests study-1.1 to study-1.7 of tests/study.test hold the statistic and the pick of the least margin, and study-3.3 and study-3.4 run the two margin decks on toys whose margins follow by hand. The document Topology study gives the margins.
   * - R10
     - With dfbbp_1 among the abutment partners, 13 cells give more than the 500 junctions that sign-off lays.
     - wrong result at growth
     - ``library.abuts`` names the tap cell and dfbbp_1, the junction count is read from each run, and the configuration is split before it reaches 500.
     - abutment in ``signoff run``, whose junction count the CI script prints from the run's report. The split itself stands as ``abutment:split``.
   * - R11
     - A tap-reach fault planted in the floorplan runs the whole flow again in its copy and can fail the routed check on an unrelated rule.
     - costly
     - The fault deletes tap instances from a copy of the finished block, and the test shows that the markers are LU.2 or LU.3.
     - The ``tap_reach`` fault in signoff/ibrel.toml. Its build (tests/faults/tap_reach.sh) replaces every tap within 15 um of the Ibrel cell nearest the core centre by a fill_1 in a copy of the finished block, in the database and the GDS, with no flow run, and the fault must fail routed on Magic's DRC. The fault run's report lists only LU.2 and LU.3 markers, with lvs and the KLayout deck passing, as the section Tap-reach fault of the Routed block document shows.
   * - R12
     - The cell table named dfbbp_2 as a kit twin, and the kit has no such cell.
     - minor
     - The drive 2 cells are compared with dfrtp_2 and dfbbn_2.
     - The energy bench's list of twins names only kit cells that exist (edfxtp_1, dfrtp_1 and dfbbp_1, and the kit-only registers), since the extraction of each one fails on a name the kit lacks. The drive 2 cells are not drawn yet and stand as ``ibrel_edfrtp_2:cell`` and ``ibrel_edfbbp_2:cell``.

Review of the changed plan
--------------------------

The plan changed after the first cell landed. The energy bench moved ahead of the topology study, the study took on clock-stopping enable candidates, the enable cells get a density redraw, and a synthesis map was added. A review of the changed plan found five more faults.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 27 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R13
     - The load hand check held the internal energy difference between 10 fF and 5 fF on Q to 5 fF x VDD^2 / 2. Internal energy already takes the load's C V^2 out, so a correct bench fails it and only a bench without the subtraction passes.
     - blocks
     - The raw VPWR energy difference is held to 5 fF x VDD^2 / 2 within 3%, and the internal energy difference to within 1 fJ of zero, which catches both a missing and a doubled subtraction.
     - Test energy-5.2 of tests/energy.test, on edfxtp_1 as ``signoff extract`` writes it, at tt_025C_1v80 with D toggling.
   * - R14
     - An lc cell that missed its bound left the library list, so sign-off stopped judging it, and a ratio drifting across 0.8 switched its whole sign-off on and off.
     - wrong result
     - An lc cell is always listed and signed off. The bound decides only the duplicate test's exemption and a pending row, which blocks a release.
     - ibrel_dfbbp_lc_1 is in the library list and signed off like every other cell, and sign-off holds its energy ratios to the bound through two spec rows (0.8 with D static, below 1.0 with D toggling). The duplicate test is not built yet and stands as ``energy:duplicate-test``; the second-release lc cells stand as their own rows.
   * - R15
     - A cell that takes D into a transmission gate is charged partly from the D source, which no VPWR figure counts. At about 2 fF that is some 3 fJ a cycle in the cell's favour with D toggling.
     - wrong result
     - Every D-toggling and DE-low figure adds VDD times the charge into D and DE, taken as for CLK, for kit cells too.
     - The energy bench adds it. Test energy-5.6 puts 2 fF more straight on the D pin of edfxtp_1, not through a switch, and holds the added energy to 2 fF x VDD^2 / 2 within 3%.
   * - R16
     - ibrel_edfbbp_1 was compared with dfrtp_1 plus mux2_1, which has no set and no Q_N. Without the map, yosys builds a register with reset priority, set and enable from dfbbp_1, mux2_1 and nand2b_1 (50.05 um2).
     - wrong result
     - Each enable cell is benched against the kit-only netlist that yosys writes for the same register without the map.
     - The energy bench's kit-only registers. benches/kitonly holds the RTL of both registers and the yosys script, and ``make kitonly`` maps them to dfrtp_1 with mux2_1 (36.28 um2) and dfbbp_1 with mux2_1 and nand2b_1 (50.05 um2).
   * - R17
     - Setup figures steer the study and the report, but nothing checked them. A search with the sense of D swapped is off by about 2x (edfxtp_1 at tt: 120 ps D rising, 244 ps D falling in the kit Liberty).
     - wrong result
     - One kit cell's setup, D rising and D falling, is compared with its Liberty at the same slews, tightly enough to catch 2x or a swap.
     - Test energy-5.4 holds the bench's setup of edfxtp_1 at 10 ps slews to the tt Liberty within 35% for each sense, and energy-5.5 shows that the Liberty reader takes the two senses apart. The bench's setup is not yet compared with our own Liberty, whose setup sign-off's arcs check simulates again.

Second review
-------------

A second review of the plan found one more case for the ratioed nodes of the topology study. We ran the shortest simulation that shows it, ``make np-ratio``, which takes the saturation current of a 0.42 um nfet_01v8 and a 0.42 um pfet_01v8_hvt at 1.8 V and 25 C at each process corner of the combined models.

.. list-table::
   :header-rows: 1

   * - corner
     - nfet (uA)
     - pfet (uA)
     - ratio
   * - tt
     - 185.4
     - 55.4
     - 3.34
   * - ss
     - 145.3
     - 42.1
     - 3.45
   * - ff
     - 232.4
     - 69.9
     - 3.33
   * - sf
     - 214.3
     - 41.5
     - 5.17
   * - fs
     - 157.2
     - 72.1
     - 2.18

The same run measures each current a second way, from the time the device takes to move a 100 fF node by 0.2 V, and at every corner that figure lies 1% to 3% below the DC one, as the smaller drain voltage leads us to expect. ss and ff move the ratio by 3.1% at most, while the two skewed corners move it by +55% and -35%, so the case holds for the plan. In these model files the section named sf gives the stronger nfet and fs the stronger pfet, which is the reverse of the comment at the head of sky130.lib.spice. The study must therefore take both skewed corners and not trust the name to say which one is worst for a given node.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 25 25

   * - case
     - failing case
     - severity
     - fix
     - status
   * - 1
     - Judging ratioed nodes only at ss and ff misses the worst ratio of N to P strength, which comes from global skew at sf and fs. For example, a write ratio of 1.5 with a sigma of 0.10 keeps a margin of 0.50 less 0.45, or +0.05, at ss and ff. With the nfet 15% weaker and the pfet 15% stronger the ratio falls to 1.11 and the margin to -0.34.
     - wrong result
     - The margin, the mean less 4.5 sigma over 30 fixed-seed mismatch samples, is taken at ss, ff, sf and fs, each at the supply and temperature extremes. A topology is kept only if it passes at all of them.
     - The topology study takes its margins at ss, ff, sf and fs, each at 1.60 V and 1.95 V and at -40 C and 100 C, and keeps a candidate only where every margin stays above zero. ibrel_edfrtp_1 has no ratioed write, because each of its storage nodes is written through a transmission gate while its feedback device is clocked off, so the case does not apply to it.

Faults found in the shipped views
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 45 25 25

   * - id
     - failing case
     - fix
     - covered by
   * - F1
     - DE setup was searched with 0 stored only, recovery with CLK idle only, so stated values failed with 1 stored or after a clock edge during reset.
     - Both side states searched, the worst stated.
     - Spec rows of benches/stated.tcl.
   * - F2
     - ss_100C_1v60 constraint tables took the kit's index (0.01, 2.5, 5 ns) below a 1.5 ns max_transition, so a bending hold read up to 36 ps early.
     - The typical index at both corners.
     - Spec rows of benches/stated.tcl; make between.
   * - F3
     - Models never applied a pin held low from time zero; delay runs read 20-80% transitions between coarse points, 7% long at ss.
     - Q taken from held pins; trtol 0.1 in delay runs.
     - tests/verilog.test; transition rows of benches/stated.tcl.
