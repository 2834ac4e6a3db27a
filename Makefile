PYTHON ?= python3
VENV := build/venv
BIN := $(VENV)/bin
CONFIG := signoff/spidr.toml
JOBS ?= 4

.PHONY: setup test layout modulator spectrum schematic bench crossings psrr300 datasheet signoff clean

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: setup
	$(BIN)/python -m pytest -q tests

# drawn blocks, each from the PDK's device generators, extracted with its parallel fingers merged
DRAWN := int1 int2 quant
layout: $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=build/layout/%_merged.spice)

build/layout/%.gds: layout/%.tcl layout/cells.tcl
	rm -f $@
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< > build/layout_$*.log 2>&1 < /dev/null
	test -s $@

build/layout/%_merged.spice: build/layout/%.gds layout/merge.py layout/extract.toml $(wildcard circuits/*.sp)
	signoff extract layout/extract.toml $*
	$(PYTHON) layout/merge.py build/extracted/$*.spice $@

# layout picture for the documents, made from the built GDS
doc/img/int1_layout.png: build/layout/int1.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@

doc/img/int2_layout.png: build/layout/int2.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@ 1200 380

doc/img/quant_layout.png: build/layout/quant.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@ 500 900

# the drawn blocks' rows on their schematics, for the datasheet beside the extracted figures of make signoff
schematic: setup layout
	PATH=$(CURDIR)/$(BIN):$$PATH signoff sim -j $(JOBS) $(CONFIG) agree mod_dc powerup model int1_step ota1_ac \
		--corner tt,ss_cold,ss_hot,ff_hot --schematic --out build/schematic
	PATH=$(CURDIR)/$(BIN):$$PATH signoff sim -j $(JOBS) signoff/int2.toml int2_gain \
		--corner tt,ss_cold,ss_hot,ff_hot --schematic --out build/schematic_int2
	PATH=$(CURDIR)/$(BIN):$$PATH signoff sim -j $(JOBS) signoff/quant.toml quant_tran \
		--corner tt,ss_cold,ss_hot,ff_hot --schematic --out build/schematic_quant
	PATH=$(CURDIR)/$(BIN):$$PATH signoff sim -j $(JOBS) $(CONFIG) ota1_psrr --corner tt --samples 30 \
		--schematic --out build/schematic_psrr

# the datasheet's tables and curves, from the run folders that doc/runs.toml names
# (after make signoff, make schematic and make spectrum)
datasheet: setup
	$(BIN)/python doc/table.py doc/datasheet.md doc/runs.toml
	$(BIN)/python doc/plots.py doc/runs.toml

# the modulator at typical: bitstream mean, power and decision errors, then the model's SNDR
modulator: setup layout
	PATH=$(CURDIR)/$(BIN):$$PATH signoff sim -j 2 $(CONFIG) mod_dc model --corner tt --out build/modulator

# the transistor spectrum at typical, 4165 cycles on one core
spectrum: setup layout
	@start=$$(date +%s); \
	PATH=$(CURDIR)/$(BIN):$$PATH signoff sim benches/modulator.toml mod_sine --corner tt --out build/spectrum; \
	status=$$?; echo "mod_sine run time: $$(( $$(date +%s) - start )) s"; exit $$status

# one bench at typical, e.g. make bench BENCH=ota1_ac
bench: setup layout
	PATH=$(CURDIR)/$(BIN):$$PATH signoff sim $(CONFIG) $(BENCH) --corner tt

# each block's shortest bench at the crossed corners, outside CI
CROSSINGS := ff_17_hot,ff_19_cold,ss_19_cold,sf_17_cold,fs_17_cold,ss_rc_low,ff_rc_high
crossings: setup layout
	PATH=$(CURDIR)/$(BIN):$$PATH signoff sim -j $(JOBS) benches/crossings.toml \
		ota1_ac ota2_ac int1_step bias_start switch_ron clkgen_tran quant_tran mod_dc \
		--corner $(CROSSINGS) --out build/crossings

# first OTA supply rejection and offset over 300 mismatch samples, outside CI
psrr300: setup layout
	PATH=$(CURDIR)/$(BIN):$$PATH signoff sim -j $(JOBS) $(CONFIG) ota1_psrr --samples 300 --out build/psrr300

signoff: setup layout
	PATH=$(CURDIR)/$(BIN):$$PATH signoff run $(CONFIG)

clean:
	rm -rf build
