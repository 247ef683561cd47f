# minshunt build

PYTHON ?= python3
MINSHUNT = $(PYTHON) -m minshunt.cli

# Every block, each with designs/NAME/sizing.json and signoff/NAME.toml
BLOCKS = limiter bandgap

# Blocks with a layout, and those with hand-over views too; the bandgap's views come in a later release
LAID = limiter bandgap
DRAWN = limiter

.PHONY: all install tables plots size netlist draw views check layout update test pytest signoff report clean

all: tables plots layout draw views

# Install the package and its Python dependencies once
build/.installed: pyproject.toml
	$(PYTHON) -m pip install --quiet -e '.[test]'
	mkdir -p build && touch $@

install: build/.installed

# Device tables at tt, ss and ff, rebuilt when their code or deck changes
TABLES = build/tables/index.json

tables: $(TABLES)

$(TABLES): build/.installed $(wildcard src/minshunt/tables/*.py) src/minshunt/templates/tables.spice.j2
	$(MINSHUNT) tables --out build/tables

plots: $(TABLES)
	$(MINSHUNT) plot --tables build/tables --out build/tables/plots

size: $(BLOCKS:%=size-%)
netlist: $(BLOCKS:%=netlist-%)
draw: $(BLOCKS:%=draw-%)
views: $(DRAWN:%=views-%)
layout: $(LAID:%=layout-%)
update: $(BLOCKS:%=update-%)
signoff: $(BLOCKS:%=signoff-%)
report: $(BLOCKS:%=report-%)

# Size a block from its specification and choices into the committed sizing.json
size-%: $(TABLES)
	$(MINSHUNT) size $*

# The netlist written from the sizes, which the drawn one must match device for device
netlist-%: build/.installed
	$(MINSHUNT) netlist $* --sizes designs/$*/sizing.json --out build/netlist/$*.template.spice

# Schematic, symbol and bench schematics, netlisted by xschem, and a PNG of the schematic
draw-%: build/.installed
	$(MINSHUNT) draw $*

layout-%: netlist-%
	$(MINSHUNT) layout $* --sizes designs/$*/sizing.json

# LEF from the layout, and the Verilog-A model fitted to ngspice runs of the committed netlist
views-%: layout-%
	$(MINSHUNT) views $*

# Copy the drawn views, their netlists, the LEF and the model over the committed ones, after a change of sizes
update-limiter: layout-limiter
	$(MINSHUNT) draw limiter --update
	$(MINSHUNT) views limiter --update

update-bandgap:
	$(MINSHUNT) draw bandgap --update

signoff-limiter: layout-limiter draw-limiter views-limiter
	signoff run signoff/limiter.toml

signoff-bandgap: layout-bandgap draw-bandgap
	signoff run signoff/bandgap.toml

# After a whole sign-off: the predictions beside its figures, and the datasheet with its plots
report-%: signoff-%
	$(MINSHUNT) report $*

# Project checks of the layout
check: layout
	$(MINSHUNT) check guard-ring limiter
	$(MINSHUNT) check centroid bandgap

pytest: tables layout draw views views draw
	$(PYTHON) -m pytest -v tests

test: tables layout draw views
	@start=$$(date +%s); $(PYTHON) -m pytest -v tests; status=$$?; \
	  echo "time: pytest $$(( $$(date +%s) - start )) s"; test $$status -eq 0
	$(MINSHUNT) check guard-ring limiter
	$(MINSHUNT) check centroid bandgap
	@for block in $(BLOCKS); do \
	  start=$$(date +%s); signoff run signoff/$$block.toml; status=$$?; \
	  echo "time: signoff run $$block $$(( $$(date +%s) - start )) s"; test $$status -eq 0 || exit 1; \
	  $(MINSHUNT) report $$block --check || exit 1; \
	done

clean:
	rm -rf build spec
