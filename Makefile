# minshunt build

PYTHON ?= python3
MINSHUNT = $(PYTHON) -m minshunt.cli
SIZES = designs/limiter/sizes.toml
NETLIST = build/netlist/limiter.spice
GDS = build/gds/limiter.gds

COMMITTED_NETLIST = designs/limiter/limiter.spice

.PHONY: all install netlist layout update test pytest signoff clean

all: layout

# Install the package and its Python dependencies once
build/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet -e '.[test]'
	mkdir -p build && touch $@

install: build/.installed

netlist: build/.installed
	$(MINSHUNT) netlist limiter --sizes $(SIZES) --out $(NETLIST)

layout: netlist
	$(MINSHUNT) layout limiter --sizes $(SIZES)

# Copy the built netlist over the committed one, after a change of sizes
update: netlist
	cp $(NETLIST) $(COMMITTED_NETLIST)

pytest: layout
	$(PYTHON) -m pytest -v tests

signoff: layout
	signoff run signoff/limiter.toml

test: layout
	@start=$$(date +%s); $(PYTHON) -m pytest -v tests; status=$$?; \
	  echo "time: pytest $$(( $$(date +%s) - start )) s"; test $$status -eq 0
	@start=$$(date +%s); signoff run signoff/limiter.toml; status=$$?; \
	  echo "time: signoff run $$(( $$(date +%s) - start )) s"; test $$status -eq 0

clean:
	rm -rf build spec
