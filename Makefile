BUILD := build
TOOL := $(BUILD)/bin/amber-arbiter
VENV := $(BUILD)/venv
JOBS ?= 2
CONFIG := signoff/amber.toml
CORNERS := typ_1p20V_25C slow_1p08V_125C
LIBS := $(foreach corner,$(CORNERS),$(BUILD)/lib/amber_a8t_$(corner).lib)
# Kit cells that the vs_kit benches and make results compare with, drive and load
KIT_CELLS := sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor4_1 sg13g2_buf_2

# Prints how long a stage took, and fails with it
stage = start=$$(date +%s); $(2) || { echo "stage $(1) failed after $$(( $$(date +%s) - start )) s"; exit 1; }; \
	echo "stage $(1): $$(( $$(date +%s) - start )) s"

.PHONY: all setup tool cells extract characterise libs verilog results result-runs testmode-plot block platform faults \
	fault-coverage test unit harness signoff clean

all: extract

setup: $(BUILD)/setup.done

$(BUILD)/setup.done: scripts/setup.sh tests/requirements.txt
	@mkdir -p $(BUILD)
	scripts/setup.sh $(VENV)
	@touch $@

# A build folder copied from another checkout (as a planted fault's copy is) is configured afresh
tool: setup
	@if [ -f $(BUILD)/cmake/CMakeCache.txt ] && ! grep -qx 'CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)' $(BUILD)/cmake/CMakeCache.txt; then \
		rm -rf $(BUILD)/cmake; fi
	cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=RelWithDebInfo -DAMBER_BIN_DIR=$(abspath $(BUILD)/bin) > $(BUILD)/cmake.out
	MAKEFLAGS= cmake --build $(BUILD)/cmake -j $(JOBS) --target amber-arbiter

cells: tool
	$(TOOL) draw --out $(BUILD)

extract: cells
	signoff extract $(CONFIG)
	signoff extract $(CONFIG) $(KIT_CELLS)

# One ngspice session for each corner, both side by side
characterise: extract
	@$(call stage,characterise,$(MAKE) --no-print-directory -j 2 libs)

libs: $(LIBS)

$(BUILD)/lib/amber_a8t_%.lib: FORCE
	@mkdir -p $(BUILD)/lib
	$(TOOL) characterise --corner $* --run $(BUILD)/characterise/$* --lib $@

FORCE:

# The committed verilog/amber_a8t.v is a copy of this file, written from the typical Liberty just built
verilog: characterise
	$(TOOL) verilog --cells cells --liberty $(BUILD)/lib/amber_a8t_typ_1p20V_25C.lib --out $(BUILD)/verilog/amber_a8t.v

# Our cells beside the kit's, at both corners: not part of CI
RESULT_CELLS := inv_x1 nand2_x1 tiehi tielo mutex2_fc mutex2_dft sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor4_1 kit_mutex2
RESULT_RUNS := $(foreach corner,$(CORNERS),$(BUILD)/results/$(corner)/run.txt)

results: extract
	@$(call stage,results,$(MAKE) --no-print-directory -j 2 result-runs)
	$(TOOL) results --runs $(BUILD)/results --out doc/results.rst

result-runs: $(RESULT_RUNS)

# The run record is written only once the session has passed, so a failed session leaves none behind
$(BUILD)/results/%/run.txt: FORCE
	@rm -rf $(@D) && mkdir -p $(@D)
	@started="$$(date -u '+%Y-%m-%d %H:%M:%S UTC')"; \
	command="$(TOOL) characterise --corner $* --run $(@D) $(RESULT_CELLS)"; \
	version="$$(ngspice --version | sed -n 's/^\*\* \(ngspice-[^ ]*\) .*/\1/p')"; \
	echo "$$command"; \
	$$command > $(@D)/characterise.out 2>&1 || { cat $(@D)/characterise.out; exit 1; }; \
	cat $(@D)/characterise.out; \
	printf 'command = %s\nstarted = %s\nfinished = %s\nngspice = %s\n' "$$command" "$$started" \
		"$$(date -u '+%Y-%m-%d %H:%M:%S UTC')" "$$version" > $@

# The plot of the test-mode document from one run of the midrail_inputs bench: not part of CI
testmode-plot: extract
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r scripts/plot_requirements.txt
	$(VENV)/bin/python scripts/testmode_plot.py

# The routed block arbiter_bank. OpenROAD-flow-scripts reads the platform in flow/platform, which takes
# the kit's files from $(PLATFORM_BUILD), where the rules below put them.
BLOCK := $(BUILD)/block
PLATFORM_BUILD := $(BLOCK)/platform
KIT := $(PDK_ROOT)/ihp-sg13g2
BLOCK_RESULTS := $(BLOCK)/run/results/amber_a8t/arbiter_bank/base
FLOW := MAKEFLAGS= $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	DESIGN_CONFIG=$(CURDIR)/flow/arbiter_bank/config.mk AMBER_ROOT=$(CURDIR) \
	AMBER_PLATFORM=$(abspath $(PLATFORM_BUILD)) WORK_HOME=$(abspath $(BLOCK))/run NUM_CORES=$(JOBS)

block: platform
	@rm -rf $(BLOCK)/run $(BLOCK)/6_final.odb $(BLOCK)/6_final.gds
	@$(call stage,block,$(FLOW) finish > $(BLOCK)/flow.out 2>&1 || { tail -n 40 $(BLOCK)/flow.out; false; })
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.def $(BLOCK)/

platform: cells
	@mkdir -p $(PLATFORM_BUILD)
	sed '/^END LIBRARY/d' $(KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef > $(PLATFORM_BUILD)/amber_a8t_tech.lef
	sed -n '/^SITE/,/^END amber_a8t/p' $(BUILD)/lef/amber_a8t_site.lef >> $(PLATFORM_BUILD)/amber_a8t_tech.lef
	echo 'END LIBRARY' >> $(PLATFORM_BUILD)/amber_a8t_tech.lef
	{ sed -n '1,/^END UNITS/p' $(BUILD)/lef/amber_a8t_site.lef; \
	  for lef in $(filter-out %/amber_a8t_site.lef,$(sort $(wildcard $(BUILD)/lef/*.lef))); do \
	    sed -n '/^MACRO/,/^END LIBRARY/p' $$lef | sed '/^END LIBRARY/d'; done; \
	  echo 'END LIBRARY'; } > $(PLATFORM_BUILD)/amber_a8t.lef
	cp $(KIT)/libs.tech/klayout/tech/sg13g2.map $(PLATFORM_BUILD)/
	sed 's|<map-file>sg13g2.map</map-file>|<map-file>$(abspath $(PLATFORM_BUILD))/sg13g2.map</map-file>|' \
		$(KIT)/libs.tech/klayout/tech/sg13g2.lyt > $(PLATFORM_BUILD)/sg13g2.lyt

# Gate models of the fault simulator: the paper's two figures, then every cell that has one
FAULT_MODELS := tests/cases/gates/paper_fc.gates tests/cases/gates/paper_dft.gates \
	$(basename $(notdir $(sort $(wildcard cells/*.gates))))
FAULT_MARKER := .. generated by make faults: amber-arbiter faults --rst $(FAULT_MODELS). Edit the models, not the tables below.

# Rewrites the generated part at the end of the faults document
faults: tool
	$(TOOL) faults --rst $(FAULT_MODELS) > $(BUILD)/faults.rst
	sed '/^\.\. generated by make faults/,$$d' doc/faults.rst > $(BUILD)/faults_document.rst
	{ cat $(BUILD)/faults_document.rst; echo '$(FAULT_MARKER)'; echo; cat $(BUILD)/faults.rst; } > doc/faults.rst

fault-coverage: tool
	@$(call stage,faults,$(TOOL) faults $(FAULT_MODELS) > $(BUILD)/faults.txt)
	@grep '^coverage' $(BUILD)/faults.txt

test: unit fault-coverage harness signoff

unit: tool
	MAKEFLAGS= cmake --build $(BUILD)/cmake -j $(JOBS) --target unit_tests
	@$(call stage,unit,ctest --test-dir $(BUILD)/cmake -j $(JOBS) --output-on-failure)

harness: verilog block
	@$(call stage,harness,AMBER_BUILD=$(abspath $(BUILD)) $(VENV)/bin/python -m pytest -p no:cacheprovider tests/harness)

# Each bench's time follows the verdict, whatever it is
signoff: verilog block
	@$(call stage,signoff,( signoff run $(CONFIG); status=$$?; \
		$(VENV)/bin/python scripts/bench_times.py $(BUILD)/signoff/$(basename $(notdir $(CONFIG)))/spec || status=1; \
		exit $$status ))

clean:
	rm -rf $(BUILD)
