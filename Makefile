PYTHON ?= python3
VENV := build/venv
BIN := $(VENV)/bin
CONFIG := signoff/spidr.toml

.PHONY: setup test modulator bench signoff clean

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: setup
	$(BIN)/python -m pytest -q tests

# the modulator at typical: bitstream mean and power, then the spectrum
modulator: setup
	PATH=$(CURDIR)/$(BIN):$$PATH signoff sim $(CONFIG) mod_dc --corner tt
	PATH=$(CURDIR)/$(BIN):$$PATH signoff sim $(CONFIG) mod_sine --corner tt

# one bench at typical, e.g. make bench BENCH=ota1_ac
bench: setup
	PATH=$(CURDIR)/$(BIN):$$PATH signoff sim $(CONFIG) $(BENCH) --corner tt

signoff: setup
	PATH=$(CURDIR)/$(BIN):$$PATH signoff run $(CONFIG)

clean:
	rm -rf build
