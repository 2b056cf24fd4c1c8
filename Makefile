# thawband

PYTHON ?= python3
CONFIG := signoff/thawband.toml
OTA_CONFIG := signoff/thawband_ota.toml
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all setup test signoff check pending gmid sim crossings noise-groups clean
.PHONY: layout layout-png rules

all: check

# install what the tests and benches use
setup:
	$(PYTHON) -c 'import numpy' 2>/dev/null || $(PYTHON) -m pip install --quiet numpy
	$(PYTHON) -c 'import gdstk' 2>/dev/null || $(PYTHON) -m pip install --quiet gdstk
	$(PYTHON) -c 'import klayout.db' 2>/dev/null || $(PYTHON) -m pip install --quiet klayout
	@$(PYTHON_EXE) -c 'import klayout.db' || { echo "setup: $(PYTHON_EXE) has no klayout module for the kit's PCells"; exit 1; }
	@for tool in ngspice signoff patch; do \
		command -v $$tool >/dev/null || { echo "setup: $$tool is missing"; exit 1; }; done
	@test -d "$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" || { echo "setup: the ihp-sg13g2 PDK is missing"; exit 1; }
	@$(PYTHON) -c 'import numpy, gdstk, klayout.db; print("setup: numpy", numpy.__version__, "gdstk", gdstk.__version__, "klayout", klayout.db.__version__)'

# unit tests of the measurement code
test:
	$(PYTHON) -m unittest discover -s tests -v

# the whole sign-off run
signoff: layout
	signoff run $(CONFIG)
	signoff run $(OTA_CONFIG)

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
	$(PYTHON) tools/layout_rules.py build/gds/thawband_ota.gds --cell thawband_ota --limits

# the unit OTA's layout, drawn from the kit's PCells
layout:
	$(PYTHON) layout/thawband_ota.py

# the layout picture in doc/
layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py build/gds/thawband_ota.gds doc/thawband_ota_layout.png

gmid:
	$(PYTHON) tools/gmid.py

clean:
	rm -rf build
