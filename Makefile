# thawband

PYTHON ?= python3
CONFIG := signoff/thawband.toml

.PHONY: all setup test signoff check pending gmid sim clean

all: check

# install what the tests and benches use
setup:
	$(PYTHON) -c 'import numpy' 2>/dev/null || $(PYTHON) -m pip install --quiet numpy
	@for tool in ngspice signoff patch; do \
		command -v $$tool >/dev/null || { echo "setup: $$tool is missing"; exit 1; }; done
	@test -d "$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" || { echo "setup: the ihp-sg13g2 PDK is missing"; exit 1; }
	@$(PYTHON) -c 'import numpy; print("setup: numpy", numpy.__version__)'

# unit tests of the measurement code
test:
	$(PYTHON) -m unittest discover -s tests -v

# the whole sign-off run
signoff:
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: test signoff pending

# one bench at one corner, e.g. make sim BENCH=ac CORNER=tt
BENCH ?= ac
CORNER ?= tt
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

gmid:
	$(PYTHON) tools/gmid.py

clean:
	rm -rf build
