# ======================================================================
#  Makefile  nave-sizer flow targets
# ======================================================================

SHELL   := bash
PYTHON  ?= python3
# The checkout's own source runs, whichever checkout the editable install points at.
SIZER   := PYTHONPATH=src $(PYTHON) -m nave_sizer
MAGIC   ?= magic
SIGNOFF ?= signoff

SKY130_MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SKY130_LAYOUT  := build/layout/sky130
SKY130_CELLS    = $(shell $(SIZER) cells --kit sky130)
CONFIGS        := decimator_sky130 decimator_sg13g2 chargeamp_sky130 chargeamp_sg13g2

INSTALLED      := build/installed.stamp

.PHONY: size design tables layout sim signoff test clean

# ---------------------------------------------------------------------- set-up
# The package and its test tools, once a checkout, so that make design and make test
# are the whole set-up on a fresh machine.
$(INSTALLED): pyproject.toml
	@mkdir -p build
	$(PYTHON) -m pip install --quiet -e '.[test]'
	@touch $@

# ---------------------------------------------------------------------- sizing and design
size: $(INSTALLED)
	$(SIZER) size --kit all

design: $(INSTALLED)
	$(SIZER) design --kit all

# Kit tables are committed; remake them only after a change of kit description or PDK.
tables: $(INSTALLED)
	$(PYTHON) tools/kit_tables.py --kit sky130
	$(PYTHON) tools/kit_tables.py --kit ihp-sg13g2

# ---------------------------------------------------------------------- layout
layout: $(INSTALLED)
	@mkdir -p $(SKY130_LAYOUT)
	@for cell in $(SKY130_CELLS); do \
	  rm -f $(SKY130_LAYOUT)/$$cell.gds; \
	  NAVE_CELL=$$cell NAVE_SIZING=design/sky130/sizing.json NAVE_OUT=$(SKY130_LAYOUT) \
	    $(MAGIC) -dnull -noconsole -rcfile $(SKY130_MAGICRC) layout/sky130/nave_sw.tcl \
	    < /dev/null > $(SKY130_LAYOUT)/$$cell.magic.log 2>&1 \
	    || { tail -n 5 $(SKY130_LAYOUT)/$$cell.magic.log; exit 1; }; \
	  test -s $(SKY130_LAYOUT)/$$cell.gds \
	    || { echo "layout: $$cell.gds not written"; exit 1; }; \
	  echo "layout: $(SKY130_LAYOUT)/$$cell.gds"; \
	done

# ---------------------------------------------------------------------- simulation
# The amplifier benches at the sign-off corners; their figures are kept in results/ and the
# reports are remade to show them.
SIM_RUNS := sky130:decimator_sky130 ihp-sg13g2:decimator_sg13g2

sim: design
	@for run in $(SIM_RUNS); do \
	  kit=$${run%%:*}; config=$${run##*:}; \
	  echo "=== signoff run signoff/$$config.toml --only spec,goals"; \
	  $(SIGNOFF) run signoff/$$config.toml --only spec,goals || exit 1; \
	  $(PYTHON) tools/ota_results.py --kit $$kit --config $$config || exit 1; \
	done
	$(SIZER) design --kit all

# ---------------------------------------------------------------------- sign-off
signoff:
	@for config in $(CONFIGS); do \
	  echo "=== signoff run signoff/$$config.toml"; \
	  start=$$(date +%s); \
	  $(SIGNOFF) run signoff/$$config.toml || exit 1; \
	  echo "=== signoff/$$config.toml took $$(( $$(date +%s) - start )) s"; \
	done

# ---------------------------------------------------------------------- tests
# The cases are spread over the cores by pytest-xdist; each ngspice run keeps one thread
# and a folder of its own.
test: design layout
	$(PYTHON) -m pytest -q -n auto
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
