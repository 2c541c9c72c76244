# concord-taps

PYTHON = .venv/bin/python
SOURCES = $(wildcard concord_taps/*.py concord_taps/*/*.py)
SIZES = design/interp10.toml

GDS = build/gds/interp10.gds
SPICE = build/spice/interp10.spice

.PHONY: all install gds spice signoff test clean distclean

all: install gds spice signoff

# Python environment
install: .venv/.installed

.venv/.installed: pyproject.toml $(if $(wildcard $(PYTHON)),,FORCE)
	python3 -m venv .venv
	.venv/bin/pip install -e '.[test]'
	touch $@

FORCE:

# Layout and netlist
gds: $(GDS)

spice: $(SPICE)

$(GDS): $(SIZES) $(SOURCES) | .venv/.installed
	$(PYTHON) -m concord_taps.cells.interp10 --gds $@ --run build/run/interp10

$(SPICE): $(SIZES) $(SOURCES) | .venv/.installed
	$(PYTHON) -m concord_taps.cells.interp10 --spice $@

# Sign-off and tests
signoff: gds spice
	signoff run signoff/taps.toml

test: install
	$(PYTHON) -m pytest -v

# Clean
clean:
	rm -rf build .pytest_cache *.egg-info
	find . -path ./.venv -prune -o -path ./.git -prune -o -type d -name __pycache__ -prune -exec rm -rf {} +

distclean: clean
	rm -rf .venv
