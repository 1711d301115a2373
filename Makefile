BUILD ?= build
JOBS ?= $(shell nproc)
TOOL := $(BUILD)/tool/fitswing

.PHONY: all tool cells views test signoff check clean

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

test: cells
	cd $(BUILD)/tool && ctest --output-on-failure -j $(JOBS)

signoff: cells
	signoff run signoff/fitswing.toml

check: test signoff

clean:
	rm -rf $(BUILD)
