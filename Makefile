# ==============================================================================
# Makefile : EMTAL build, tests and sign-off
# ==============================================================================

PYTHON     ?= python3
BUILD      := build
VENV       := $(BUILD)/venv
VPY        := $(VENV)/bin/python
CONFIGS    := central emtal library
CORNERS    := tt_025C_1v80 ss_100C_1v60
CORE_LOGIC := emtal_inv_1 emtal_buf_2 emtal_nand2_1 emtal_nor2_1 emtal_aoi21_1 emtal_oai21_1 emtal_th22_1 \
              emtal_th23w2_1 emtal_th23w2s_1 emtal_tie
LOGIC      := $(CORE_LOGIC) emtal_th12_1 emtal_th13_1
CORE       := $(CORE_LOGIC) emtal_tap emtal_fill_1
CENTRAL    := emtal_nand2_1 emtal_aoi21_1 emtal_oai21_1 emtal_th23w2_1 emtal_th23w2s_1 emtal_tap emtal_fill_1

.PHONY: all cells extract characterise interpolation sides benchmark budget scale models views benches complex-gates \
        spread energy mult4 blocks signoff settling pytest-cells pytest-blocks pytest test ci clean

all: models mult4 blocks signoff interpolation sides

# Start and end of a step in build/times, which .ci/run prints
started = mkdir -p $(BUILD)/times && date +%s > $(BUILD)/times/$(1).start
ended   = date +%s > $(BUILD)/times/$(1).end

# ------------------------------------------------------------------------------
# Python environment
# ------------------------------------------------------------------------------

$(VENV)/stamp: requirements.txt
	$(PYTHON) -c 'import sys; sys.exit(sys.version_info < (3, 11))' || { echo "Python 3.11 or newer is needed"; exit 1; }
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Cells: .mag, GDS and LEF
# ------------------------------------------------------------------------------

cells: $(VENV)/stamp
	@$(call started,cells)
	$(VPY) -m emtal.build --build $(BUILD)
	@$(call ended,cells)

# ------------------------------------------------------------------------------
# Characterisation, Liberty and Verilog
# ------------------------------------------------------------------------------

extract: cells
	@$(call started,extract)
	signoff extract signoff/library.toml $(LOGIC)
	@$(call ended,extract)

# One ngspice session for each corner, the corners side by side.
characterise: extract
	@$(call started,characterise)
	@pids=""; for corner in $(CORNERS); do \
		$(VPY) -m emtal.characterise $$corner --build $(BUILD)/char > $(BUILD)/char-$$corner.out 2>&1 & \
		pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	cat $(foreach corner,$(CORNERS),$(BUILD)/char-$(corner).out); exit $$status
	@$(call ended,characterise)

# The committed Liberty between its index points against fresh transients of
# every side state. Each corner shares its cells over four ngspice sessions on
# any machine, because a smaller deck costs less a device: at tt one session
# took 35 min of a core and four 14 min (2026-12-22).
CHECK_SESSIONS := 4

interpolation: extract
	@$(call started,interpolation)
	@pids=""; for corner in $(CORNERS); do \
		$(VPY) -m emtal.interpolation $$corner --sessions $(CHECK_SESSIONS) --build $(BUILD)/interpolation \
			> $(BUILD)/interpolation-$$corner.out 2>&1 & \
		pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	cat $(foreach corner,$(CORNERS),$(BUILD)/interpolation-$(corner).out); exit $$status
	@$(call ended,interpolation)

# Every side state in full at both corners, on the index points of the probed
# tables, held against the committed Liberty; kept out of CI.
sides: characterise
	@pids=""; for corner in $(CORNERS); do \
		$(VPY) -m emtal.characterise $$corner --sides all --indexes $(BUILD)/char/$$corner.json \
			--build $(BUILD)/sides --out $(BUILD)/sides/$$corner.json > $(BUILD)/sides-$$corner.out 2>&1 & \
		pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	cat $(foreach corner,$(CORNERS),$(BUILD)/sides-$(corner).out); test $$status = 0
	@status=0; for corner in $(CORNERS); do \
		$(VPY) -m emtal.sides --liberty lib/emtal_$$corner.lib --full $(BUILD)/sides/$$corner.json \
			--kept $(BUILD)/char/$$corner/statistics.json || status=1; \
	done; exit $$status

# The characteriser of main before the one-session repair against this one,
# each on its own core at ss, on the baseline's cells, kept out of CI.
benchmark: extract
	$(VPY) -m emtal.benchmark

# The projected time of a corner and of CI with the next release's cells.
budget: extract
	$(VPY) -m emtal.budget

# The rate a device-case of one copy of the cells and of four, side by side
# at ss, for the growth of doc/budget.toml; kept out of CI.
scale: extract
	@pids=""; for copies in 1 4; do \
		$(VPY) -m emtal.scale ss_100C_1v60 --replicas $$copies > $(BUILD)/scale-$$copies.out 2>&1 & \
		pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	cat $(BUILD)/scale-1.out $(BUILD)/scale-4.out; exit $$status

# The central and core configurations judge a Liberty of their own cells only.
models: characterise
	@$(call started,models)
	mkdir -p $(BUILD)/lib/central $(BUILD)/lib/core $(BUILD)/verilog
	for corner in $(CORNERS); do \
		$(VPY) -m emtal.liberty $(BUILD)/char/$$corner.json $(BUILD)/lib/emtal_$$corner.lib || exit 1; \
		$(VPY) -m emtal.liberty $(BUILD)/char/$$corner.json $(BUILD)/lib/central/emtal_$$corner.lib \
			--cells $(CENTRAL) || exit 1; \
		$(VPY) -m emtal.liberty $(BUILD)/char/$$corner.json $(BUILD)/lib/core/emtal_$$corner.lib \
			--cells $(CORE) || exit 1; \
	done
	$(VPY) -m emtal.verilog $(BUILD)/lib/emtal_tt_025C_1v80.lib $(BUILD)/verilog/emtal.v
	@$(call ended,models)

# ------------------------------------------------------------------------------
# Benches and the study beside the kit's complex gates
# ------------------------------------------------------------------------------

benches: $(VENV)/stamp
	$(VPY) -m emtal.benches

# The study reads the committed Liberty, so it needs only fresh netlists.
complex-gates: extract
	$(VPY) -m emtal.benches study

# Refreshes the committed views from the last build.
views:
	cp $(BUILD)/lef/emtal_*.lef lef/
	mkdir -p lib verilog
	cp $(BUILD)/lib/emtal_*.lib lib/
	cp $(BUILD)/verilog/emtal.v verilog/

# ------------------------------------------------------------------------------
# Hold under spread: ff, ss, sf, fs and mismatch at tt, kept out of CI
# ------------------------------------------------------------------------------

SPREAD_RUN := signoff run signoff/spread.toml --only spec
SPREAD_LOG := $(BUILD)/spread/run.txt

# The report is written whatever the verdict, so that every miss is listed,
# and the target then ends with the exit status of sign-off.
spread: cells
	$(VPY) -m emtal.spread models
	@mkdir -p $(BUILD)/spread; rm -f $(SPREAD_LOG); \
	started=$$(date -u +%Y-%m-%dT%H:%M:%SZ); \
	$(SPREAD_RUN); status=$$?; \
	printf 'command %s\nstarted %s\nended %s\nstatus %s\n' "$(SPREAD_RUN)" "$$started" \
		"$$(date -u +%Y-%m-%dT%H:%M:%SZ)" "$$status" > $(SPREAD_LOG); \
	$(VPY) -m emtal.spread report --out doc/hold_spread.rst || exit 1; \
	exit $$status

# ------------------------------------------------------------------------------
# Register energy of mult4: the sign-off bench at both corners, a longer
# settle, the second method and the whole routed block, kept out of CI
# ------------------------------------------------------------------------------

ENERGY     := $(BUILD)/energy
ENERGY_SIM := $(BUILD)/signoff/emtal.sim.energy/spec/energy

energy: extract blocks
	mkdir -p $(ENERGY)
	date -u +%Y-%m-%dT%H:%M:%SZ > $(ENERGY)/started.txt
	signoff sim signoff/emtal.toml energy > $(ENERGY)/signoff.txt || { cat $(ENERGY)/signoff.txt; exit 1; }
	for corner in $(CORNERS); do \
		$(VPY) -m emtal.energy run --corner $$corner --longer 2 --folder $(ENERGY)/settle/$$corner \
			> $(ENERGY)/settle-$$corner.txt || exit 1; \
	done
	$(VPY) -m emtal.energy second --cycles $(ENERGY_SIM)/tt_025C_1v80/command.log --out $(ENERGY)/second.json
	$(VPY) -m emtal.study study --out $(ENERGY)/study.json
	date -u +%Y-%m-%dT%H:%M:%SZ > $(ENERGY)/ended.txt
	$(VPY) -m emtal.study report --out doc/register_energy.rst

# ------------------------------------------------------------------------------
# mult4 netlist: Yosys, the dual-rail pass, registers and monitors
# ------------------------------------------------------------------------------

# flow/mult4.ys writes build/mult4/mult4_array.json. The four-minterm array is
# built beside the weighted one for its cell count; mult4.v is the block.
mult4: $(VENV)/stamp
	@$(call started,mult4)
	mkdir -p build/mult4 $(BUILD)/mult4
	yosys -q -l $(BUILD)/mult4/yosys.log -s flow/mult4.ys
	for mode in weighted minterm; do \
		$(VPY) flow/dual_rail.py build/mult4/mult4_array.json $(BUILD)/mult4/array_$$mode.v --mode $$mode || exit 1; \
		$(VPY) -m emtal.netlist rtl/mult4_top.v $(BUILD)/mult4/array_$$mode.v || exit 1; \
	done
	cat rtl/mult4_top.v $(BUILD)/mult4/array_weighted.v > $(BUILD)/mult4/mult4.v
	@$(call ended,mult4)

# ------------------------------------------------------------------------------
# Blocks: place, route and stream
# ------------------------------------------------------------------------------

TECH_LEF  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
RCX_RULES := $(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules
ROW_LEFS  := $(wildcard lef/emtal_*_1.lef) lef/emtal_buf_2.lef lef/emtal_tie.lef lef/emtal_tap.lef

# $(1) block, $(2) its netlist, $(3) utilisation of the core in %, $(4) the
# cells it must use and how often
define route_block
	mkdir -p $(BUILD)/$(1)
	BLOCK=$(1) OUT=$(BUILD)/$(1) NETLIST="$(2)" UTILISATION=$(3) TECH_LEF=$(TECH_LEF) \
		openroad -no_init -exit flow/route.tcl > $(BUILD)/$(1)/route.log 2>&1 \
		|| { tail -20 $(BUILD)/$(1)/route.log; exit 1; }
	$(VPY) -m emtal.block $(BUILD)/$(1)/$(1).def $(BUILD)/$(1)/route.log $(ROW_LEFS) $(4) > $(BUILD)/$(1)/summary.txt \
		|| { cat $(BUILD)/$(1)/summary.txt; exit 1; }
	cat $(BUILD)/$(1)/summary.txt
	$(PYTHON_EXE) flow/stream.py --def $(BUILD)/$(1)/$(1).def --lef $(TECH_LEF) lef/emtal_site.lef $(ROW_LEFS) \
		--gds $(BUILD)/gds/emtal_*.gds --top $(1) --out $(BUILD)/$(1)/final.gds
endef

# mult4 at 85 %: 70, 75, 80 and 85 % route clean, 86 to 88 % end with
# violations, and 90 % does not place.
# The register paths of mult4 take their net capacitance from OpenRCX, for the
# energy bench of the sign-off.
blocks: cells mult4
	@$(call started,blocks)
	$(call route_block,central,rtl/central.v,45,--least 4)
	$(call route_block,mult4,$(BUILD)/mult4/mult4.v,85,--uses $(CORE_LOGIC) --least 1)
	BLOCK=mult4 OUT=$(BUILD)/mult4 RCX_RULES=$(RCX_RULES) openroad -no_init -exit flow/extract.tcl \
		> $(BUILD)/mult4/extract.log 2>&1 || { tail -20 $(BUILD)/mult4/extract.log; exit 1; }
	$(VPY) -m emtal.registers $(BUILD)/mult4/routed.v $(BUILD)/mult4/mult4.spef --out $(BUILD)/mult4/register_paths.sp
	@$(call ended,blocks)

# ------------------------------------------------------------------------------
# Sign-off, one configuration after another
# ------------------------------------------------------------------------------

RUN_SIGNOFF = for config in $(CONFIGS); do signoff run signoff/$$config.toml || exit 1; done

signoff: cells models blocks
	@$(call started,signoff)
	@$(RUN_SIGNOFF)
	@$(call ended,signoff)

# ------------------------------------------------------------------------------
# Tests. The settling runs and the tests of cells, benches and flows need no
# Liberty, so they run beside the characterisation; the block tests wait for
# the routing. Each pytest run has its own folder.
# ------------------------------------------------------------------------------

PYTEST      := $(VPY) -m pytest -q -p no:cacheprovider
BLOCK_TESTS := tests/test_central_sim.py tests/test_mult4_sim.py tests/test_registers.py tests/test_energy.py

settling: extract
	@$(call started,settling)
	mkdir -p $(BUILD)/pytest
	$(PYTEST) --basetemp=$(BUILD)/pytest/settling tests/test_settling.py
	@$(call ended,settling)

pytest-cells: extract
	@$(call started,pytest-cells)
	mkdir -p $(BUILD)/pytest
	$(PYTEST) --basetemp=$(BUILD)/pytest/cells tests $(addprefix --ignore=,tests/test_settling.py $(BLOCK_TESTS))
	@$(call ended,pytest-cells)

pytest-blocks: extract blocks
	@$(call started,pytest-blocks)
	mkdir -p $(BUILD)/pytest
	$(PYTEST) --basetemp=$(BUILD)/pytest/blocks $(BLOCK_TESTS)
	@$(call ended,pytest-blocks)

pytest: settling pytest-cells pytest-blocks

# CI: the two sessions from the start, then the settling runs, the routing and
# the other tests beside them, each step once and printed whole when it ends.
# The sign-off waits for the Liberty and the blocks. On two cores one step at a
# time runs beside the sessions, because more left both sessions slower than
# the steps that they ran beside.
CI_JOBS := $(shell cores=$$(nproc); if [ $$cores -gt 2 ]; then echo 6; else echo $$cores; fi)

test: $(VENV)/stamp
	@$(MAKE) --no-print-directory --jobs=$(CI_JOBS) --output-sync=target ci

ci: characterise interpolation settling blocks pytest-cells pytest-blocks signoff

clean:
	rm -rf $(BUILD)
