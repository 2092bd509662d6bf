CELLS := ibrel_edfrtp_1 ibrel_edfbbp_1

export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
export PYTHON_EXE ?= /opt/eda/bin/python3
export FLOW_HOME ?= /opt/orfs/flow
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
JOBS ?= $(shell nproc)

# xschem exits 1 without a word when HOME is missing, so it gets its own.
XSCHEM_HOME := $(CURDIR)/build/home

NETLISTS := $(CELLS:%=build/netlist/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)
LEFS := $(CELLS:%=build/lef/%.lef)
LAYOUT_LIB := $(wildcard layout/lib/*.tcl) $(wildcard rules/*.tcl)

.PHONY: all netlists layout lef extract kitonly energy energy-report views check bench block block-picture signoff test clean np-ratio study study-report
.DELETE_ON_ERROR:

all: netlists layout lef

netlists: $(NETLISTS)
layout: $(GDS)
lef: $(LEFS)

# xschem exits 0 when a symbol is missing and writes the device as a comment.
define xschem_netlist
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	@rm -f $@
	@HOME=$(XSCHEM_HOME) xschem --rcfile xschem/xschemrc -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set lvs_netlist 1; set undo_type memory' \
	  -o $(CURDIR)/$(@D) -N $(@F) $< > $(@D)/$*.log 2>&1 \
	  || { echo "$<: xschem failed"; tail -20 $(@D)/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt line"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "$@: a symbol is missing"; exit 1; }
	@echo "netlist  $*"
endef

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	$(xschem_netlist)

# topology study candidates, drawn from their gate lists and netlisted alike
STUDY_SCHEMATICS := $(filter-out draw,$(basename $(notdir $(wildcard xschem/study/*.tcl))))
STUDY_NETLISTS := $(STUDY_SCHEMATICS:%=build/netlist/study/%.spice)

xschem/study/%.sch: xschem/study/%.tcl xschem/study/draw.tcl
	@tclsh xschem/study/draw.tcl $< $@

build/netlist/study/%.spice: xschem/study/%.sch xschem/xschemrc
	$(xschem_netlist)

netlists: $(STUDY_NETLISTS)

# One Magic session draws the cell and writes its GDS and LEF.
build/gds/%.gds build/lef/%.lef &: layout/%.tcl $(LAYOUT_LIB)
	@mkdir -p build/gds build/lef build/mag
	@rm -f build/gds/$*.gds build/lef/$*.lef
	@CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/lib/build.tcl \
	  > build/mag/$*.log 2>&1 < /dev/null
	@test -s build/gds/$*.gds && test -s build/lef/$*.lef || { tail -20 build/mag/$*.log; exit 1; }
	@echo "layout   $*"

# Our cells and the kit cells on the energy bench, extracted alike. The default
# --out would empty build/signoff/ibrel.
KIT_CELLS := sky130_fd_sc_hd__edfxtp_1 sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__dfbbp_1 \
  sky130_fd_sc_hd__mux2_1 sky130_fd_sc_hd__nand2b_1
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
KIT_NETLISTS := $(KIT_CELLS:%=build/extracted/%.spice)

extract: $(EXTRACTED) $(KIT_NETLISTS)

$(EXTRACTED) $(KIT_NETLISTS) &: $(GDS) $(NETLISTS)
	@signoff extract signoff/ibrel.toml $(CELLS) $(KIT_CELLS) --out build/extract > /dev/null
	@echo "extract  $(CELLS) $(KIT_CELLS)"

# kit-only registers, mapped by yosys without our cells
KITONLY := kitonly_edfrtp kitonly_edfbbp
KIT_LIBERTY := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

kitonly: $(KITONLY:%=build/kitonly/%.json) $(KITONLY:%=build/kitonly/%.spice)

build/kitonly/%.json: benches/kitonly/%.v benches/kitonly/synth.tcl
	@mkdir -p $(@D)
	@yosys -q -l build/kitonly/$*.log -p "tcl benches/kitonly/synth.tcl $< $@ $(KIT_LIBERTY)" > /dev/null 2>&1 \
	  || { echo "$<: yosys failed"; tail -20 build/kitonly/$*.log; exit 1; }

build/kitonly/%.spice: build/kitonly/%.json benches/kitonly.tcl $(KIT_NETLISTS)
	@tclsh benches/kitonly.tcl $< $@ $(KIT_NETLISTS)
	@echo "kitonly  $*"

# energy bench, one job per circuit and corner
ENERGY_CORNERS := tt_025C_1v80 ss_100C_1v60
ENERGY_CIRCUITS := $(CELLS) sky130_fd_sc_hd__edfxtp_1 sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__dfbbp_1 $(KITONLY)
ENERGY_FIGURES := $(foreach circuit,$(ENERGY_CIRCUITS),$(ENERGY_CORNERS:%=build/energy/$(circuit)/%/figures.txt))
energy_netlists = $(if $(filter kitonly_%,$(1)),build/kitonly/$(1).spice $(KIT_NETLISTS),build/extracted/$(1).spice)

define energy_job
build/energy/$(1)/$(2)/figures.txt: $(call energy_netlists,$(1)) benches/energy.tcl benches/energy_deck.sp
	@rm -rf $$(@D) && mkdir -p $$(@D)
	@tclsh benches/energy.tcl measure $(1) $(2) $$(@D) $(call energy_netlists,$(1)) > $$@
	@echo "energy   $(1) $(2)"
endef
$(foreach circuit,$(ENERGY_CIRCUITS),$(foreach corner,$(ENERGY_CORNERS),$(eval $(call energy_job,$(circuit),$(corner)))))

energy: $(ENERGY_FIGURES) $(KITONLY:%=build/kitonly/%.spice)
	@tclsh benches/energy.tcl report build/energy/energy.rst "make energy" $(ENERGY_FIGURES)

# Topology study on schematic netlists, with the kit twins' netlists from the
# kit's SPICE. It is not part of make test, only its tests are.
KIT_SPICE := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
STUDY_CIRCUITS := $(shell tclsh benches/study.tcl list circuits)
STUDY_CORNERS := $(shell tclsh benches/study.tcl list corners)
STUDY_CONDITIONS := $(shell tclsh benches/study.tcl list conditions)
STUDY_SLOW := $(shell tclsh benches/study.tcl list slow)
STUDY_MARGINS := $(shell tclsh benches/study.tcl list margins)
STUDY_BENCH := benches/study.tcl benches/energy.tcl benches/energy_deck.sp
study_netlist = $(if $(filter sky130_fd_sc_hd__%,$(1)),build/study/kit/$(1).spice,$(if $(filter $(1),$(STUDY_SCHEMATICS)),build/netlist/study/$(1).spice,build/netlist/$(1).spice))

build/study/kit/%.spice: $(KIT_SPICE)
	@mkdir -p $(@D)
	@awk '/^\.subckt $* /,/^\.ends/' $< > $@
	@grep -q '^\.ends' $@ || { echo "$@: no $* in the kit's SPICE"; rm -f $@; exit 1; }

define study_jobs
build/study/energy/$(1)/%/figures.txt: $(call study_netlist,$(1)) $(STUDY_BENCH)
	@rm -rf $$(@D) && mkdir -p $$(@D)
	@tclsh benches/study.tcl measure $(1) $$* $$(@D) $$< > $$@.part && mv $$@.part $$@
	@echo "study    energy $(1) $$*"

build/study/function/$(1)/%/result.txt: $(call study_netlist,$(1)) $(STUDY_BENCH)
	@rm -rf $$(@D) && mkdir -p $$(@D)
	@tclsh benches/study.tcl function $(1) $$* $$(@D) $$< > $$@.part && mv $$@.part $$@
	@echo "study    function $(1) $$*"

build/study/slow/$(1)/%/result.txt: $(call study_netlist,$(1)) $(STUDY_BENCH)
	@rm -rf $$(@D) && mkdir -p $$(@D)
	@tclsh benches/study.tcl slow $(1) $$* $$(@D) $$< > $$@.part && mv $$@.part $$@
	@echo "study    slow clock $(1) $$*"

build/study/margin/$(1)/%/samples.txt: $(call study_netlist,$(1)) $(STUDY_BENCH)
	@rm -rf $$(@D) && mkdir -p $$(@D)
	@tclsh benches/study.tcl margin $(1) $$(subst /, ,$$*) $$(@D) $$< > $$@.part && mv $$@.part $$@
	@echo "study    margin $(1) $$*"
endef
$(foreach circuit,$(STUDY_CIRCUITS),$(eval $(call study_jobs,$(circuit))))

STUDY_RESULTS := \
  $(foreach circuit,$(STUDY_CIRCUITS),$(STUDY_CORNERS:%=build/study/energy/$(circuit)/%/figures.txt)) \
  $(foreach circuit,$(STUDY_CIRCUITS),$(STUDY_CONDITIONS:%=build/study/function/$(circuit)/%/result.txt)) \
  $(foreach circuit,$(STUDY_CIRCUITS),$(STUDY_SLOW:%=build/study/slow/$(circuit)/%/result.txt)) \
  $(STUDY_MARGINS:%=build/study/margin/%/samples.txt)

study: $(STUDY_RESULTS)
	@tclsh benches/study.tcl report build/study build/study/study.rst "make study"

# Copy the tables of the last `make study` into doc/.
study-report: build/study/study.rst
	cp $< doc/topology_study_figures.rst

# Copy the report of the last `make energy` into doc/.
energy-report: build/energy/energy.rst
	cp $< doc/energy.rst

# Copy the rebuilt views over the committed ones, which sign-off holds equal.
views: lef
	cp $(LEFS) lef/

check:
	tclsh tests/run.tcl

# each cell's function on its schematic netlist
bench: $(NETLISTS)
	@for cell in $(CELLS); do \
	  tclsh benches/function.tcl benches/$${cell}_function.sp build/netlist/$$cell.spice || exit 1; \
	done

# routed block, placed and routed by ORFS from scratch whenever a source or a cell changes
BLOCK := build/block
BLOCK_FINAL := $(BLOCK)/results/sky130hd/ibrel_block/base
BLOCK_SOURCES := block/config.mk block/constraint.sdc $(wildcard block/rtl/*.v)

block: $(BLOCK_FINAL)/6_final.gds

$(BLOCK)/ibrel_stub.lib: block/stub_lib.tcl $(LEFS)
	@mkdir -p $(@D)
	@tclsh block/stub_lib.tcl $@ $(LEFS)

# ORFS gets a make of its own, not our jobserver.
$(BLOCK_FINAL)/6_final.gds: $(BLOCK_SOURCES) $(BLOCK)/ibrel_stub.lib $(LEFS) $(GDS)
	@rm -rf $(BLOCK)/results $(BLOCK)/logs $(BLOCK)/reports $(BLOCK)/objects
	@env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/$(BLOCK) \
	  IBREL_ROOT=$(CURDIR) IBREL_CELLS="$(CELLS)" NUM_CORES=$(JOBS) \
	  > $(BLOCK)/flow.log 2>&1 || { tail -30 $(BLOCK)/flow.log; exit 1; }
	@test -s $(BLOCK_FINAL)/6_final.odb && test -s $@ || { echo "$@: the flow wrote no final odb or GDS"; exit 1; }
	@tclsh block/figures.tcl $(BLOCK)/logs/sky130hd/ibrel_block/base/6_report.json $(BLOCK_FINAL)/6_final.v

# the picture in block/README.rst
block-picture: $(BLOCK_FINAL)/6_final.gds
	klayout -zz -r block/picture.py -rd gds=$< \
	  -rd lyp=$(FLOW_HOME)/platforms/sky130hd/sky130hd.lyp -rd png=block/ibrel_block.png

signoff: all block kitonly
	signoff run signoff/ibrel.toml

# Each stage prints its time, which .ci/run collects.
timed = s=$$(date +%s); $(2); r=$$?; echo "time  $(1)  $$(( $$(date +%s) - s )) s"; exit $$r

test:
	@$(call timed,check,$(MAKE) --no-print-directory check)
	@$(call timed,build,$(MAKE) --no-print-directory -j$(JOBS) all)
	@$(call timed,bench,$(MAKE) --no-print-directory bench)
	@$(call timed,energy,$(MAKE) --no-print-directory -j$(JOBS) energy)
	@$(call timed,block,$(MAKE) --no-print-directory block)
	@$(call timed,signoff,$(MAKE) --no-print-directory signoff)

clean:
	rm -rf build

# N to P drive ratio at the five process corners (second review, case 1)
NP_CORNERS := tt ss ff sf fs
np-ratio:
	@mkdir -p build/np_ratio
	@for c in $(NP_CORNERS); do \
	  sed -e "s|PDKLIB|$(PDK_ROOT)/$(PDK)/libs.tech/combined/continuous/sky130.lib.spice|" \
	      -e "s|CORNER|$$c|g" benches/np_ratio.sp > build/np_ratio/$$c.sp; \
	  (cd build/np_ratio && ngspice -b $$c.sp > $$c.log 2>&1) || { cat build/np_ratio/$$c.log; exit 1; }; \
	  grep "^$$c in_ua=[0-9]" build/np_ratio/$$c.log && grep "^$$c in_tran_ua=[0-9.]* ip_tran_ua=[0-9]" build/np_ratio/$$c.log \
	    || { echo "np-ratio: no result at $$c"; exit 1; }; \
	done
