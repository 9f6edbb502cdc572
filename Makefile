# ----------------------------------------------------------------------------
# Makefile: point-spread benches and checks
# ----------------------------------------------------------------------------
CORNER ?= tt_1v20_27C
VENV   := $(CURDIR)/.venv
export PATH := $(VENV)/bin:$(PATH)
export TMPDIR := /tmp

.PHONY: loop blocks test unit signoff pending

# python environment
$(VENV)/.ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --upgrade pip
	$(VENV)/bin/python3 -m pip install --quiet -r requirements.txt
	touch $@

# benches at one corner
loop: $(VENV)/.ready
	signoff sim signoff/sscg.toml loop --corner $(CORNER) --samples 0

blocks: $(VENV)/.ready
	signoff sim signoff/sscg.toml blocks --corner $(CORNER) --samples 0

# tests and the whole sign-off
unit: $(VENV)/.ready
	python3 -m pytest -q tests

signoff: $(VENV)/.ready
	signoff run signoff/sscg.toml

pending:
	@echo "signoff/pending (open items):"
	@sed 's/^/  /' signoff/pending

test: unit
	$(MAKE) --no-print-directory pending
	$(MAKE) --no-print-directory signoff
