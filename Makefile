# concord-taps

PYTHON = .venv/bin/python
SOURCES = $(wildcard concord_taps/*.py concord_taps/*/*.py)
CELLS = interp10 comparator strings

GDS = $(CELLS:%=build/gds/%.gds)
SPICE = $(CELLS:%=build/spice/%.spice)

.PHONY: all install gds spice signoff check-rules test clean distclean

all: install gds spice signoff

# Python environment
install: .venv/.installed

.venv/.installed: pyproject.toml $(if $(wildcard $(PYTHON)),,FORCE)
	python3 -m venv .venv
	.venv/bin/pip install -e '.[test]'
	touch $@

FORCE:

# Layout and netlist of each cell, from its sizes
gds: $(GDS)

spice: $(SPICE)

build/gds/%.gds: design/%.toml $(SOURCES) | .venv/.installed
	$(PYTHON) -m concord_taps.cells.$* --gds $@ --run build/run/$*

build/spice/%.spice: design/%.toml $(SOURCES) | .venv/.installed
	$(PYTHON) -m concord_taps.cells.$* --spice $@

# interp10 places the comparator and the bias, each drawn from its own sizes
build/gds/interp10.gds build/spice/interp10.spice: design/comparator.toml design/bias.toml

# The strings are interp10's, drawn where interp10 places them
build/gds/strings.gds: design/interp10.toml design/comparator.toml design/bias.toml $(SOURCES) | .venv/.installed
	$(PYTHON) -m concord_taps.cells.strings --gds $@ --run build/run/strings

build/spice/strings.spice: design/interp10.toml $(SOURCES) | .venv/.installed
	$(PYTHON) -m concord_taps.cells.strings --spice $@

# Sign-off and tests
signoff: gds spice
	signoff run signoff/taps.toml

# Own layout rules
check-rules: $(GDS)
	$(PYTHON) -m concord_taps.rules.guard_ring --island interp10 $(GDS)

test: install
	$(PYTHON) -m pytest -v

# Clean
clean:
	rm -rf build .pytest_cache *.egg-info
	find . -path ./.venv -prune -o -path ./.git -prune -o -type d -name __pycache__ -prune -exec rm -rf {} +

distclean: clean
	rm -rf .venv
