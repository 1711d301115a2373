BUILD ?= build
JOBS ?= $(shell nproc)
FLOW_HOME ?= /opt/orfs/flow
TOOL := $(BUILD)/tool/fitswing

.PHONY: all tool cells views characterise library size ranges block block_free line test signoff check clean

all: block line

tool:
	cmake -S . -B $(BUILD)/tool -DCMAKE_BUILD_TYPE=RelWithDebInfo
	cmake --build $(BUILD)/tool -j $(JOBS)

cells: tool
	$(TOOL) build --sizes cells/sizes.toml --out $(BUILD)

# Copies the fresh LEF and schematics over the committed ones; signoff's rebuilt check compares them.
views: cells
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/spice/*.spice cells/

# The characteriser simulates the netlists that signoff extract writes, as signoff does. The layouts follow from
# the tool and the sizes alone, so a stamp on those keeps a second make from characterising again.
STAMP := $(BUILD)/characterise/done

characterise: cells
	$(MAKE) $(STAMP)

$(STAMP): $(TOOL) cells/sizes.toml
	signoff extract signoff/fitswing.toml
	$(TOOL) characterise --jobs $(JOBS) --out $(BUILD)
	touch $@

# Copies the fresh Liberty and Verilog models over the committed ones.
library: characterise
	cp $(BUILD)/lib/*.lib lib/
	cp $(BUILD)/verilog/*.v verilog/

# The sizing loop, outside CI: the receiver, the driver on the receiver's sizes, and the receiver again on the
# driver's levels, then the views and the line ranges at the chosen sizes. Its runs go to build/size.
size: tool
	$(TOOL) size fitswing_rxen_1 --write --jobs $(JOBS)
	$(TOOL) size fitswing_ddcd_4 --write --jobs $(JOBS)
	$(TOOL) size fitswing_rxen_1 --write --jobs $(JOBS)
	$(MAKE) views
	$(MAKE) library
	$(MAKE) ranges

RANGE_LINES := 0,1000,2000,3000,4000,4500,5000,5250,5500,5750,6000,6500,7000,8000,10000,12000,14000,16000

# signoff sim exits 1 when a row misses, as it must on the lines past the working range, so make goes on and
# benches/ranges.py judges the runs. It fails on a run that did not complete.
ranges: cells
	-signoff sim signoff/fitswing.toml link --at line_um=-1,$(RANGE_LINES)
	python3 benches/ranges.py | tee $(BUILD)/ranges.md

# BLOCK
# blocks/link through ORFS on the freshly built cells, then its own checks: the fitswing instances and line
# pins of the RTL in both netlists, the shields of every line, and each lane's setup and hold. The flow starts
# afresh each time a block file or the cells change, because ORFS does not track its hook scripts.
BLOCK := $(BUILD)/block
BLOCK_RESULTS := $(BLOCK)/results/ihp-sg13g2/link/base
LINE_NETS := --net 'line[0]' --net 'line[1]'
ORFS := $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/blocks/link/config.mk NUM_CORES=$(JOBS)

block: characterise
	$(MAKE) $(BLOCK)/done

$(BLOCK)/done: $(STAMP) blocks/count_cells.py blocks/shield_check.py $(wildcard blocks/link/*)
	rm -rf $(BLOCK)
	$(ORFS) WORK_HOME=$(CURDIR)/$(BLOCK)
	python3 blocks/count_cells.py blocks/link/link.v $(BLOCK_RESULTS)/1_2_yosys.v $(BLOCK_RESULTS)/6_final.v $(LINE_NETS)
	openroad -python -exit blocks/shield_check.py --db $(BLOCK_RESULTS)/6_final.odb $(LINE_NETS) \
		--report $(BLOCK)/shields.md
	BLOCK_RESULTS=$(BLOCK_RESULTS) CELLS_LIB=$(BUILD)/lib PLATFORM_DIR=$(FLOW_HOME)/platforms/ihp-sg13g2 \
		sta -no_init -no_splash -exit blocks/link/timing.tcl > $(BLOCK)/timing.md 2> $(BLOCK)/timing.log
	cat $(BLOCK)/timing.md
	touch $@

# Outside CI: the same block on a short die with the placer choosing every place and the router every wire,
# for signoff run signoff/fitswing.toml -D block=block_free --only routed. It shows that the cells can be
# placed anywhere under the grid, which the fixed lanes of the block never try.
block_free: characterise
	rm -rf $(BUILD)/block_free
	$(ORFS) WORK_HOME=$(CURDIR)/$(BUILD)/block_free POST_FLOORPLAN_TCL= POST_PDN_TCL= POST_DETAIL_ROUTE_TCL= \
		DIE_AREA="0 0 75 200" CORE_AREA="10 10 65 190"

# The link bench at tt on the longest routed line and on the Metal4 model of its length
line: block
	python3 blocks/line_compare.py run --out $(BUILD)/line

test: block
	cd $(BUILD)/tool && ctest --output-on-failure -j $(JOBS)

signoff: block
	signoff run signoff/fitswing.toml

check: test signoff

clean:
	rm -rf $(BUILD)
