BUILD := build
TOOL := $(BUILD)/bin/amber-arbiter
VENV := $(BUILD)/venv
JOBS ?= 2
CONFIG := signoff/amber.toml

# Prints how long a stage took, and fails with it
stage = start=$$(date +%s); $(2) || { echo "stage $(1) failed after $$(( $$(date +%s) - start )) s"; exit 1; }; \
	echo "stage $(1): $$(( $$(date +%s) - start )) s"

.PHONY: all setup tool cells extract test unit harness signoff clean

all: extract

setup: $(BUILD)/setup.done

$(BUILD)/setup.done: scripts/setup.sh tests/requirements.txt
	@mkdir -p $(BUILD)
	scripts/setup.sh $(VENV)
	@touch $@

tool: setup
	cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=RelWithDebInfo -DAMBER_BIN_DIR=$(abspath $(BUILD)/bin) > $(BUILD)/cmake.out
	MAKEFLAGS= cmake --build $(BUILD)/cmake -j $(JOBS)

cells: tool
	$(TOOL) draw --out $(BUILD)

extract: cells
	signoff extract $(CONFIG)

test: unit harness signoff

unit: tool
	@$(call stage,unit,ctest --test-dir $(BUILD)/cmake -j $(JOBS) --output-on-failure)

harness: cells
	@$(call stage,harness,AMBER_BUILD=$(abspath $(BUILD)) $(VENV)/bin/python -m pytest -p no:cacheprovider tests/harness)

signoff: extract
	@$(call stage,signoff,signoff run $(CONFIG))

clean:
	rm -rf $(BUILD)
