# thawband

SYSTEM_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python3
CONFIG := signoff/thawband.toml
OTA_CONFIG := signoff/thawband_ota.toml
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all setup test signoff check pending gmid sim crossings noise-groups clean
.PHONY: layout layout-png rules
.PHONY: records record-trim record-noise record-rejection record-response record-notch record-thd datasheet-plots supply-modes
.PHONY: model

# Put the venv first on PATH for every recipe, since signoff starts the benches' scripts as plain python3.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

all: check

# make the venv from the system Python
# A failed venv is removed, because a rerun would otherwise find its python3 and skip it.
$(PYTHON):
	$(SYSTEM_PYTHON) -m venv $(VENV) || { rm -rf $(VENV); \
		echo "setup: $(SYSTEM_PYTHON) cannot make a venv, install python3-venv"; exit 1; }

# install what the tests and benches use
setup: $(PYTHON)
	$(PYTHON) -c 'import numpy' 2>/dev/null || $(PYTHON) -m pip install --quiet numpy
	$(PYTHON) -c 'import gdstk' 2>/dev/null || $(PYTHON) -m pip install --quiet gdstk
	$(PYTHON) -c 'import klayout.db' 2>/dev/null || $(PYTHON) -m pip install --quiet klayout
	@$(PYTHON_EXE) -c 'import klayout.db' || { echo "setup: $(PYTHON_EXE) has no klayout module for the kit's PCells"; exit 1; }
	@for tool in ngspice signoff patch openvaf magic netgen; do \
		command -v $$tool >/dev/null || { echo "setup: $$tool is missing"; exit 1; }; done
	@test -d "$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" || { echo "setup: the ihp-sg13g2 PDK is missing"; exit 1; }
	@$(PYTHON) -c 'import numpy, gdstk, klayout.db; print("setup: numpy", numpy.__version__, "gdstk", gdstk.__version__, "klayout", klayout.db.__version__)'

# unit tests of the measurement code
test:
	$(PYTHON) -m unittest discover -s tests -t . -v

# the whole sign-off run
# The unit OTA's configuration runs beside the filter's, whose faults leave most cores idle.
# Its report is printed once both have ended, and either one failing fails the target.
signoff: layout model
	@mkdir -p build
	@signoff run $(OTA_CONFIG) > build/signoff_ota.log 2>&1 & ota=$$!; \
	signoff run $(CONFIG); filter=$$?; \
	wait $$ota; unit=$$?; \
	echo "signoff run $(OTA_CONFIG):"; cat build/signoff_ota.log; \
	test $$filter -eq 0 && test $$unit -eq 0

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: test signoff rules pending

# one bench at one corner, e.g. make sim BENCH=ac CORNER=tt
BENCH ?= ac
CORNER ?= tt
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# each block's shortest bench at the crossings of the corners, outside CI
crossings:
	sh design/crossings.sh

# noise contributors by device group at f0, outside CI
# It runs on the OTA's schematic, because extraction renumbers the devices.
noise-groups:
	signoff sim design/thawband_design.toml noise_groups --corner tt --at temp=27,125 --schematic

# LU.b and wide-metal spacing of the drawn OTA, by the project's own script
rules: layout
	$(PYTHON) -m tools.layout_rules build/gds/thawband_ota.gds --cell thawband_ota --limits

# the Verilog-A model of the biquad
model:
	mkdir -p build/osdi
	openvaf model/thawband.va -o build/osdi/thawband.osdi

# the unit OTA's layout, drawn from the kit's PCells
layout:
	$(PYTHON) layout/thawband_ota.py

# the layout picture in doc/
layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py build/gds/thawband_ota.gds doc/thawband_ota_layout.png

gmid:
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) -m tools.gmid

clean:
	rm -rf build

# records too long for CI, written to doc/records, failures too
# Each record runs through signoff sim on the extracted OTA, one ngspice thread a run and at most four runs at once.
DESIGN_CONFIG := design/thawband_design.toml
RECORD_CORNERS := tt,slow_cold,fast_hot
NOISE_TEMPS := -40,0,27,85,125
RECORD_OUT := build/records

records:
	@status=0; for record in trim noise rejection response notch; do \
		$(MAKE) --no-print-directory record-$$record || status=1; done; exit $$status

# f0 and supply current at every trim code, and the best codes
record-trim: layout
	signoff sim $(DESIGN_CONFIG) record_trim --corner $(RECORD_CORNERS) --samples 0 -j 3 --out $(RECORD_OUT)/trim; \
	$(PYTHON) -m tools.records trim $(RECORD_OUT)/trim --corners $(RECORD_CORNERS) --status $$?

# input-referred noise against temperature, 40 kHz range at tt
record-noise: layout
	signoff sim $(DESIGN_CONFIG) record_noise --corner tt --at temp=$(NOISE_TEMPS) --samples 0 -j 4 --out $(RECORD_OUT)/noise; \
	$(PYTHON) -m tools.records noise $(RECORD_OUT)/noise --corners tt --temps=$(NOISE_TEMPS) --status $$?

# supply and vcm rejection at f0
record-rejection: layout
	signoff sim $(DESIGN_CONFIG) record_rejection --corner $(RECORD_CORNERS) --samples 0 -j 3 --out $(RECORD_OUT)/rejection; \
	$(PYTHON) -m tools.records rejection $(RECORD_OUT)/rejection --corners $(RECORD_CORNERS) --status $$?

# ac response at code 8
record-response: layout
	signoff sim $(DESIGN_CONFIG) record_response --corner $(RECORD_CORNERS) --samples 0 -j 3 --out $(RECORD_OUT)/response; \
	$(PYTHON) -m tools.records response $(RECORD_OUT)/response --corners $(RECORD_CORNERS) --status $$?

# notch response at code 8
record-notch: layout
	signoff sim $(DESIGN_CONFIG) record_notch --corner $(RECORD_CORNERS) --samples 0 -j 3 --out $(RECORD_OUT)/notch; \
	$(PYTHON) -m tools.records notch $(RECORD_OUT)/notch --corners $(RECORD_CORNERS) --status $$?

# supply current in every mode at the three corners, for the datasheet's table
supply-modes: layout
	signoff sim $(DESIGN_CONFIG) supply_modes --corner $(RECORD_CORNERS) --samples 0 -j 3 --out $(RECORD_OUT)/supply_modes

# THD against amplitude and the long spectra from the model, with two levels on the transistors
THD_CORNERS ?= tt
record-thd: layout
	signoff sim $(DESIGN_CONFIG) record_thd --corner $(THD_CORNERS) --samples 0 -j 2 --out $(RECORD_OUT)/thd; \
	$(PYTHON) -m tools.records thd $(RECORD_OUT)/thd --corners $(THD_CORNERS) --status $$?

# the datasheet's curves, drawn from doc/records
datasheet-plots:
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) -m tools.datasheet_plots
