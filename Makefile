# minshunt build

PYTHON ?= python3
MINSHUNT = $(PYTHON) -m minshunt.cli

# Every block, each with designs/NAME/sizes.toml and signoff/NAME.toml
BLOCKS = limiter

.PHONY: all install netlist layout update test pytest signoff clean

all: layout

# Install the package and its Python dependencies once
build/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet -e '.[test]'
	mkdir -p build && touch $@

install: build/.installed

netlist: $(BLOCKS:%=netlist-%)
layout: $(BLOCKS:%=layout-%)
update: $(BLOCKS:%=update-%)
signoff: $(BLOCKS:%=signoff-%)

netlist-%: build/.installed
	$(MINSHUNT) netlist $* --sizes designs/$*/sizes.toml --out build/netlist/$*.spice

layout-%: netlist-%
	$(MINSHUNT) layout $* --sizes designs/$*/sizes.toml

# Copy the built netlist over the committed one, after a change of sizes
update-%: netlist-%
	cp build/netlist/$*.spice designs/$*/$*.spice

signoff-%: layout-%
	signoff run signoff/$*.toml

pytest: layout
	$(PYTHON) -m pytest -v tests

test: layout
	@start=$$(date +%s); $(PYTHON) -m pytest -v tests; status=$$?; \
	  echo "time: pytest $$(( $$(date +%s) - start )) s"; test $$status -eq 0
	@for block in $(BLOCKS); do \
	  start=$$(date +%s); signoff run signoff/$$block.toml; status=$$?; \
	  echo "time: signoff run $$block $$(( $$(date +%s) - start )) s"; test $$status -eq 0 || exit 1; \
	done

clean:
	rm -rf build spec
