# Ibrel

Ibrel is a small library of low-energy flip-flops for SKY130. Its cells are tapless row cells on the unithd site, so they sit in the same rows as sky130_fd_sc_hd and abut the kit's cells and its tap cell in every flip. The library fills two holes in the kit. The kit has enable flops only without set or reset, and its set and reset flops spend more clock energy than we want at 1.8 V.

## The cells

ibrel_edfrtp_1 is a rising-edge flop with a data enable and an asynchronous active-low reset. On a rising edge of CLK it stores D while DE is high and keeps its state while DE is low, so `next_state = (D&DE) | (IQ&!DE)`. While RESET_B is low the flop is cleared and Q is 0, whatever CLK does.

| pin | direction | function |
|---|---|---|
| CLK | input | clock, rising edge |
| D | input | data |
| DE | input | data enable, active high |
| RESET_B | input | asynchronous reset, active low |
| Q | output | stored state |
| VPWR | supply | power rail |
| VGND | ground | ground rail |
| VPB | body | nwell, tied by the kit's tap cell |
| VNB | body | pwell, tied by the kit's tap cell |

ibrel_edfbbp_1 adds an asynchronous active-low set and the inverted output Q_N to the same function. The reset dominates: with SET_B and RESET_B both low, Q is 0 and Q_N is 1. Its pins, its release order and its size are in its document, ibrel_edfbbp_1, under doc/.

ibrel_dfbbp_lc_1 is a drop-in replacement for the kit's dfbbp_1, with the same pins, order and function, set dominance included, drawn to spend less clock energy. Its pins, its circuit, its size and its figures against dfbbp_1 are in its document, ibrel_dfbbp_lc_1, under doc/.

The other cells of the plan follow in later releases.

## Building and testing

    make
    make test
    make help

`make` draws every cell from its sources into build/: the schematic netlists (build/netlist), the GDS (build/gds) and the LEF (build/lef), and it writes each cell's schematic picture into doc/. `make help` lists every target with a line each. `make test` runs our tcltest suite (`make check`), builds, simulates each cell's schematic on its function bench (`make bench`), measures the energy and timing of each cell beside its kit twins (`make energy`), characterises every cell into Liberty at both corners (`make liberty`), places and routes the block (`make block`), runs `signoff run signoff/ibrel.toml` whole, and then holds each layout fault of that run to the rule it plants (`make fault-rules`). CI runs `make test` too.

JOBS sets the number of parallel jobs of the build, energy and Liberty stages of `make test` and the NUM_CORES of the block's flow, and it defaults to the number of cores. From a clean clone, `make test` took 1250 s with JOBS=8 on 8 cores (CI run at commit 5a94937), its stages 134, 1, 4, 56, 580, 91 and 382 s (check, build, bench, energy, liberty, block, signoff). With JOBS=2 it took 539 s at commit 3f4bcf0, before the characteriser and the third cell; that has not been measured since.

The characteriser in char/ writes Liberty for every cell at tt_025C_1v80 and ss_100C_1v60, one make job per cell, corner and part: the delay and output transition tables, the pin capacitances and input energies, leakage in every input state, and each constraint table. Each constraint search finds the capture limit and the 10% push-out point in one ngspice process and states a value that works and is disturbed 30% short of itself, which the Liberty writer checks again for every value. `make liberty` writes build/lib/, and `make liberty-views` copies it over the committed lib/, which sign-off holds equal to the rebuilt one.

Every spacing in the layouts comes from the rule table in rules/sky130.tcl, which tests/rules.test holds to the drc section of the installed Magic technology file, and `make rules-report` writes the comparison into doc/ as the document Rule table against the kit.

The cell list is the one in `[library]` of signoff/ibrel.toml. The Makefile, the block's configuration and the energy bench read it there through library.tcl, so a new cell is added in that one place.

The energy bench runs every cell and the kit cells it replaces on the netlists that `signoff extract` writes, at tt_025C_1v80 and ss_100C_1v60, one job per circuit and corner. `make energy` writes its report to build/energy/energy.rst, and `make energy-report` copies it to doc/, where the document Energy and timing against the kit keeps the last one with the commit it was made on. Sign-off runs the same bench for the ratios of total clock energy, which the specification wants below 1.0 against every kit twin, and for an lc cell at most 0.8 of its twin's with D static and below 1.0 with D toggling.

The topology study (`make study`) benches the candidate circuits of the low clock energy flop and of a clock-stopping enable flop on their schematic netlists, beside the kit twins' netlists from the kit's SPICE. It is not part of `make test`, which runs only its tests. Its tables go to build/study/study.rst, `make study-report` copies them to doc/, and the document Topology study gives the choices that the next cells are drawn on.

The between bench (`make between`) searches the capture limit of every constraint at the midpoints of its table's index, as the characteriser searches it at the grid points, and sets the committed Liberty's interpolated value against it. It is not part of `make test`, which runs only its tests. Its table goes to build/between/between.rst, `make between-report` copies it to doc/, and the document Characterisation explains it.

The probe bench (`make probe`) measures the shortest CLK and RESET_B pulses each enable cell takes, the latest RESET_B release after a clock edge that the edge still obeys, and the hold time under a slow clock, beside the kit twins, on the same extracted netlists. It is not part of `make test`, which runs only its tests. Its table goes to build/probe/probe.rst, `make probe-report` copies it to doc/, and the document Short pulses, reset removal and hold under a slow clock explains it.

The block is a small design in which the cells are placed and routed among kit cells by OpenROAD, so that sign-off's routed check can judge them in a real layout. The block and its document, Routed block, are in block/.

The last line that `signoff` prints is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, the one list of what is not met yet. SIGNOFF FAIL and SIGNOFF ERROR fail the run.

## Using the cells in a flow

A designer can take four views to an ORFS or LibreLane flow today: the LEF under lef/, the GDS that `make` writes into build/gds/, the functional Verilog models under verilog/, and the Liberty under lib/ at tt_025C_1v80 and ss_100C_1v60. The Liberty is characterised on the netlists that `signoff extract` writes, and what sign-off still finds in it stands in signoff/pending. One view is missing: there is no yosys map file, and since `dfflibmap` never picks an enable flop with set or reset by itself, RTL has to instantiate the cells by name. The Verilog models have no specify block yet.

## Tools

| tool | used for |
|---|---|
| GNU make | the build and test entry point |
| tclsh with tcllib and tcltest | our tests and scripts |
| xschem | netlists from the schematics |
| magic | drawing the layouts and writing GDS and LEF |
| netgen | LVS, run by sign-off |
| ngspice | simulation, for characterisation, the energy bench and sign-off |
| yosys | the kit-only registers of the energy bench, and the block's synthesis in the flow scripts |
| Icarus Verilog (iverilog, vvp) | tests of the Verilog models |
| klayout and its Python module | DRC in sign-off, with the Python in $PYTHON_EXE |
| OpenROAD flow scripts, with openroad, yosys and OpenSTA | placing and routing the block, on the sky130hd platform |
| GNU time | the flow scripts time each step with it |
| signoff | the sign-off command |

The kit is found at $PDK_ROOT/$PDK, which defaults to /opt/pdk/sky130A. $PYTHON_EXE defaults to /opt/eda/bin/python3, and the flow scripts are found at $FLOW_HOME, which defaults to /opt/orfs/flow.

## Repository

| folder or file | holds |
|---|---|
| xschem/ | each cell as a gate list (NAME.tcl) and the schematic that xschem/draw.tcl draws from it (NAME.sch), the project xschemrc, and under study/ the topology study candidates drawn the same way |
| layout/ | Magic Tcl drawing scripts, one per cell, with shared procedures in layout/lib/ and, in layout/study/, the device rows of cells placed alone for their least width |
| rules/ | the rule table with its reader of the kit's drc deck, the kit edge measurements, the LEF reader with the template's width limit, and the step that holds each layout fault to its rule |
| lef/ | the committed LEF, rebuilt on every run and held equal to the committed copy by sign-off |
| char/ | the characteriser, which runs each cell's arcs, constraints, capacitance, leakage and energy on its extracted netlist, and its Liberty writer |
| lib/ | the committed Liberty at each corner, rebuilt by `make liberty` and held equal to the committed copy by sign-off |
| verilog/ | the functional Verilog model of each cell, kept as source, which nothing rebuilds |
| benches/ | ngspice benches for function, energy, state sequences, short pulses, the stated constraints in side states and at transitions that sign-off's arcs check does not take, constraints between grid points, and the topology study |
| sim/ | the simulation layer that the benches share: files, corners and model headers, sources and charge meters, the ngspice runner and .meas reader, report tables |
| block/ | the routed block with its RTL, flow configuration and constraints |
| signoff/ | the sign-off configuration with the one cell list, its limits and the pending list |
| tests/ | tcltest files, with inputs in tests/cases/, excerpts of the kit's files in tests/fixtures/ and planted faults in tests/faults/ |
| doc/ | reStructuredText documents, among them the design review table, and the schematic pictures |
| library.tcl | the reader of the cell list and the kit's location, for make, the block and the benches |
| build/ | everything `make` builds, never committed |
