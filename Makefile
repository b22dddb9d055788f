PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON_EXE ?= python3

CELLS = cap_unit cap_xunit cxc_link dummy_ring cxc_ladder bp_switch drv_inv drv_nand2 drv_nor2 guard_p guard_n \
	cap_small trim_bank cxdac diff_pair strongarm \
	rom_array rom_decoder rom_alatch rom_clkbuf rom_column rom16x12
SOURCES = $(wildcard layout/*.tcl) design/ladder.tcl
GDS = $(CELLS:%=build/gds/%.gds)
LEF = build/lef/cxdac.lef

.PHONY: headers all gds lef ratio device load test signoff weights trim check-layout rom-netlist rom-contents results clean
.DELETE_ON_ERROR:

all: rom/contents.hex netlist/rom_array.spice gds $(LEF) build/ratio/parasitic.txt build/model/cxc_sar.osdi doc/datasheet.md

gds: $(GDS)

build/gds/%.gds: $(SOURCES)
	@mkdir -p build/gds build/magic
	CELL=$* $(MAGIC) layout/build.tcl > build/magic/$*.out 2>&1 || { cat build/magic/$*.out; exit 1; }

# the array's vias come from the contents
build/gds/rom_array.gds: rom/contents.hex rom/words.tcl

# the top reads its cells from their built gds
build/gds/rom16x12.gds: build/gds/rom_array.gds build/gds/rom_decoder.gds build/gds/rom_alatch.gds \
	build/gds/rom_clkbuf.gds build/gds/rom_column.gds

build/lef/%.lef: build/gds/%.gds
	@mkdir -p build/lef build/magic
	CELL=$* VIEW=lef $(MAGIC) layout/build.tcl > build/magic/$*.lef.out 2>&1 || { cat build/magic/$*.lef.out; exit 1; }

# rewrites the committed lef views, which sign-off compares with the built ones
lef: $(LEF)
	@mkdir -p lef
	cp $(LEF) lef/

# the committed contents, expected words and rom schematics follow their sources
rom/contents.hex bench/read_expected.sp &: rom/weights_tt.txt rom/contents.tcl
	tclsh rom/contents.tcl

netlist/rom_array.spice netlist/rom16x12.spice &: rom/contents.hex rom/schematic.tcl rom/words.tcl
	tclsh rom/schematic.tcl

# the committed datasheet follows the port tables, netlists, corners and results
doc/datasheet.md: doc/datasheet.tcl README.md netlist/cxdac.spice netlist/strongarm.spice netlist/rom16x12.spice \
	signoff/cxdac.limits.toml signoff/rom.limits.toml doc/results/cxdac.md doc/results/rom.md
	tclsh doc/datasheet.tcl

# rewrites the committed results of the datasheet from the tables of the last
# full sign-off runs in RESULTS_FROM; RUN names the run
RESULTS_FROM ?= build/signoff
RUN ?= on commit $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- || echo ' with uncommitted changes')
results:
	@for name in cxdac rom; do \
		table=$(RESULTS_FROM)/$$name/spec/table.md; \
		report=$(RESULTS_FROM)/$$name/report.json; \
		for file in $$table $$report; do \
			test -f $$file || { echo "results: $$file not found"; exit 1; }; \
		done; \
		! grep -q '"verdict": *"PARTIAL"' $$report || { echo "results: $$report is of a partial run"; exit 1; }; \
	done
	@mkdir -p doc/results
	@for name in cxdac rom; do \
		{ echo "signoff run signoff/$$name.toml $(RUN)"; echo; cat $(RESULTS_FROM)/$$name/spec/table.md; } \
			> doc/results/$$name.md || exit 1; \
		echo "wrote doc/results/$$name.md"; \
	done

# rewrites the committed array schematic from rom/contents.hex
rom-netlist:
	tclsh rom/schematic.tcl

build/model/cxc_sar.osdi: model/cxc_sar.va
	@mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.out 2>&1 || { cat build/model/openvaf.out; exit 1; }

# the sign-off's own extraction, as its benches simulate it
build/extracted/cxc_ladder.spice: build/gds/cxc_ladder.gds $(wildcard netlist/*.spice) signoff/cxdac.toml
	signoff extract signoff/cxdac.toml cxc_ladder

build/extracted/trim_bank.spice: build/gds/trim_bank.gds $(wildcard netlist/*.spice) signoff/cxdac.toml
	signoff extract signoff/cxdac.toml trim_bank

build/extracted/strongarm.spice: build/gds/strongarm.gds $(wildcard netlist/*.spice) signoff/cxdac.toml
	signoff extract signoff/cxdac.toml strongarm

build/ratio/parasitic.txt: build/extracted/cxc_ladder.spice design/parasitic.tcl design/ladder.tcl
	tclsh design/parasitic.tcl

ratio: build/ratio/parasitic.txt
	tclsh design/ratio.tcl

# corner headers for design/reset_study.tcl and design/trim_sizing.sp
headers:
	tclsh design/sweep.tcl -headers build/headers

# reset device drain capacitance per corner; rewrites the committed design/device.txt
device:
	tclsh design/device.tcl

# comparator load on top against the step of top; rewrites the committed design/load.txt
load: build/extracted/strongarm.spice
	tclsh design/load.tcl

# weights bench at the three corners, no mismatch, for the comparison with make ratio
weights: all
	signoff sim signoff/cxdac.toml weights --samples 0

# trim step against w0 at tt, ss and ff, on the schematic and the extracted bank
trim: headers build/extracted/cxc_ladder.spice build/extracted/trim_bank.spice
	@mkdir -p build/trim
	ngspice -b design/trim_sizing.sp > build/trim/sizing.log 2>&1 || { cat build/trim/sizing.log; exit 1; }
	@grep -E '^(tt|ss|ff) ' build/trim/sizing.log

# rewrites the committed rom/contents.hex and the read bench's expected words
rom-contents:
	tclsh rom/contents.tcl

# layout rules of the specification on the ladder and the block
check-layout: build/gds/cxc_ladder.gds build/gds/cxdac.gds
	$(PYTHON_EXE) check/layout.py build/gds/cxc_ladder.gds --nets 12
	$(PYTHON_EXE) check/layout.py build/gds/cxdac.gds --nets 13

test: all
	tests/run.sh

signoff: all
	signoff run signoff/cxdac.toml
	signoff run signoff/rom.toml

clean:
	rm -rf build
