# ==============================================================================
# Makefile : EMTAL build, tests and sign-off
# ==============================================================================

PYTHON  ?= python3
BUILD   := build
VENV    := $(BUILD)/venv
VPY     := $(VENV)/bin/python
CONFIGS := central

.PHONY: all cells views signoff test clean

all: cells signoff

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

# Refreshes the committed LEF from the last build.
views: cells
	cp $(BUILD)/lef/emtal_*.lef lef/

# ------------------------------------------------------------------------------
# Sign-off, one configuration after another
# ------------------------------------------------------------------------------

signoff: cells
	@for config in $(CONFIGS); do \
		signoff run signoff/$$config.toml || exit 1; \
	done

test: $(VENV)/stamp
	$(VPY) -m pytest -q tests
	$(MAKE) signoff

clean:
	rm -rf $(BUILD)
