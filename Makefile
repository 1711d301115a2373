BUILD ?= build
JOBS ?= $(shell nproc)
TOOL := $(BUILD)/tool/fitswing

.PHONY: all tool cells views size ranges test signoff check clean

all: cells

tool:
	cmake -S . -B $(BUILD)/tool -DCMAKE_BUILD_TYPE=RelWithDebInfo
	cmake --build $(BUILD)/tool -j $(JOBS)

cells: tool
	$(TOOL) build --sizes cells/sizes.toml --out $(BUILD)

# Copies the fresh LEF, schematics and models over the committed ones; signoff's rebuilt check compares them.
views: cells
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/spice/*.spice cells/
	cp $(BUILD)/verilog/*.v verilog/

# The sizing loop, outside CI: the driver, then the receiver on the driver's new sizes, then the views and the
# line ranges at the chosen sizes. Its runs go to build/size.
size: tool
	$(TOOL) size fitswing_ddcd_4 --write --jobs $(JOBS)
	$(TOOL) size fitswing_rxen_1 --write --jobs $(JOBS)
	$(MAKE) views
	$(MAKE) ranges

RANGE_LINES := 0,1000,2000,3000,4000,4500,5000,5250,5500,5750,6000,7000,8000,10000

ranges: cells
	signoff sim signoff/fitswing.toml link --at line_um=-1,$(RANGE_LINES)
	python3 benches/ranges.py | tee $(BUILD)/ranges.md

test: cells
	cd $(BUILD)/tool && ctest --output-on-failure -j $(JOBS)

signoff: cells
	signoff run signoff/fitswing.toml

check: test signoff

clean:
	rm -rf $(BUILD)
