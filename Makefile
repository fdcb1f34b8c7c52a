# ==============================================================================
# Makefile : EMTAL build, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
BUILD   := build
VENV    := $(BUILD)/venv
VPY     := $(VENV)/bin/python
CONFIGS := central emtal
CORNERS := tt_025C_1v80 ss_100C_1v60
LOGIC   := emtal_nand2_1 emtal_aoi21_1 emtal_oai21_1 emtal_th22_1 emtal_th23w2_1 emtal_th23w2s_1
CENTRAL := emtal_nand2_1 emtal_aoi21_1 emtal_oai21_1 emtal_th23w2_1 emtal_th23w2s_1 emtal_tap emtal_fill_1

.PHONY: all cells extract characterise models views benches complex-gates spread blocks signoff test clean

all: models blocks signoff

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
	$(VPY) -m emtal.build --build $(BUILD)

# ------------------------------------------------------------------------------
# Characterisation, Liberty and Verilog
# ------------------------------------------------------------------------------

extract: cells
	signoff extract signoff/emtal.toml $(LOGIC)

# One worker a corner, each with its own folder and one ngspice session.
characterise: extract
	@pids=""; for corner in $(CORNERS); do \
		$(VPY) -m emtal.characterise $$corner --build $(BUILD)/char > $(BUILD)/char-$$corner.out 2>&1 & \
		pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	cat $(foreach corner,$(CORNERS),$(BUILD)/char-$(corner).out); exit $$status

# The central configuration judges a Liberty of its own cells only.
models: characterise
	mkdir -p $(BUILD)/lib/central $(BUILD)/verilog
	for corner in $(CORNERS); do \
		$(VPY) -m emtal.liberty $(BUILD)/char/$$corner.json $(BUILD)/lib/emtal_$$corner.lib || exit 1; \
		$(VPY) -m emtal.liberty $(BUILD)/char/$$corner.json $(BUILD)/lib/central/emtal_$$corner.lib \
			--cells $(CENTRAL) || exit 1; \
	done
	$(VPY) -m emtal.verilog $(BUILD)/lib/emtal_tt_025C_1v80.lib $(BUILD)/verilog/emtal.v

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
# Blocks: place, route and stream
# ------------------------------------------------------------------------------

TECH_LEF  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
ROW_LEFS  := $(wildcard lef/emtal_*_1.lef) lef/emtal_tap.lef

blocks: cells
	mkdir -p $(BUILD)/central
	BLOCK=central OUT=$(BUILD)/central TECH_LEF=$(TECH_LEF) openroad -no_init -exit flow/route.tcl > $(BUILD)/central/route.log 2>&1 \
		|| { tail -20 $(BUILD)/central/route.log; exit 1; }
	$(VPY) -m emtal.block $(BUILD)/central/central.def $(BUILD)/central/route.log $(ROW_LEFS) > $(BUILD)/central/summary.txt \
		|| { cat $(BUILD)/central/summary.txt; exit 1; }
	cat $(BUILD)/central/summary.txt
	$(PYTHON_EXE) flow/stream.py --def $(BUILD)/central/central.def --lef $(TECH_LEF) lef/emtal_site.lef $(ROW_LEFS) \
		--gds $(BUILD)/gds/emtal_*.gds --top central --out $(BUILD)/central/final.gds

# ------------------------------------------------------------------------------
# Sign-off, one configuration after another
# ------------------------------------------------------------------------------

RUN_SIGNOFF = for config in $(CONFIGS); do signoff run signoff/$$config.toml || exit 1; done

signoff: cells models blocks
	@$(RUN_SIGNOFF)

test: models blocks
	$(VPY) -m pytest -q tests
	@$(RUN_SIGNOFF)

clean:
	rm -rf $(BUILD)
