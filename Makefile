# ==============================================================================
# Makefile : EMTAL build, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
BUILD   := build
VENV    := $(BUILD)/venv
VPY     := $(VENV)/bin/python
CONFIGS := central
CORNERS := tt_025C_1v80 ss_100C_1v60
LOGIC   := emtal_nand2_1 emtal_aoi21_1 emtal_oai21_1 emtal_th23w2_1 emtal_th23w2s_1

.PHONY: all cells extract characterise models views signoff test clean

all: models signoff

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
	signoff extract signoff/central.toml $(LOGIC)

# One worker a corner, each with its own folder and one ngspice session.
characterise: extract
	@pids=""; for corner in $(CORNERS); do \
		$(VPY) -m emtal.characterise $$corner --build $(BUILD)/char > $(BUILD)/char-$$corner.out 2>&1 & \
		pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	cat $(foreach corner,$(CORNERS),$(BUILD)/char-$(corner).out); exit $$status

models: characterise
	mkdir -p $(BUILD)/lib $(BUILD)/verilog
	for corner in $(CORNERS); do \
		$(VPY) -m emtal.liberty $(BUILD)/char/$$corner.json $(BUILD)/lib/emtal_$$corner.lib || exit 1; \
	done
	$(VPY) -m emtal.verilog $(BUILD)/lib/emtal_tt_025C_1v80.lib $(BUILD)/verilog/emtal.v

# Refreshes the committed views from the last build.
views: cells models
	cp $(BUILD)/lef/emtal_*.lef lef/
	mkdir -p lib verilog
	cp $(BUILD)/lib/emtal_*.lib lib/
	cp $(BUILD)/verilog/emtal.v verilog/

# ------------------------------------------------------------------------------
# Sign-off, one configuration after another
# ------------------------------------------------------------------------------

signoff: cells models
	@for config in $(CONFIGS); do \
		signoff run signoff/$$config.toml || exit 1; \
	done

test: $(VENV)/stamp
	$(VPY) -m pytest -q tests
	$(MAKE) signoff

clean:
	rm -rf $(BUILD)
