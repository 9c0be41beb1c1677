# ------------------------------------------------------------------------------
# Makefile: build and test orpine-sizer
# ------------------------------------------------------------------------------
export PDK := ihp-sg13g2
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set)
endif

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)

LAYOUT_SOURCES := layout/lib.tcl
CELLS          := gm_cell tune_gen
CONFIGS        := gmc_biquad pierce_xo
BLOCKS         := gmc_biquad pierce_xo
SIZER          := bin/orpine-sizer

.PHONY: all layout char char-mc reports test unit signoff pending clean

all: reports layout

# ------------------------------------------------------------------------------
# Sizer
# ------------------------------------------------------------------------------
# The characterisation reuses every table whose hash still matches, so these
# targets always run and rebuild only what changed. CI uses 40 Monte Carlo
# samples, char-mc the full 200.
char:
	for block in $(BLOCKS); do \
		tclsh $(SIZER) --samples 40 characterise spec/$$block.tcl || exit 1; \
	done

char-mc:
	for block in $(BLOCKS); do \
		tclsh $(SIZER) --samples 200 characterise spec/$$block.tcl || exit 1; \
	done

reports: char
	for block in $(BLOCKS); do \
		tclsh $(SIZER) report spec/$$block.tcl || exit 1; \
	done

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
layout: $(CELLS:%=build/layout/%.gds)

# Each cell is drawn in a clean folder of its own, because Magic would load a
# stale generator cell of the same name from the working folder.
build/layout/%.gds: layout/%.tcl $(LAYOUT_SOURCES)
	rm -rf build/layout/$* $@
	mkdir -p build/layout/$*
	cd build/layout/$* && $(MAGIC) ../../../layout/$*.tcl > magic.log 2>&1 \
		|| { cat magic.log; exit 1; }
	test -s build/layout/$*/$*.gds || { cat build/layout/$*/magic.log; exit 1; }
	cp build/layout/$*/$*.gds $@

# ------------------------------------------------------------------------------
# Tests and signoff
# ------------------------------------------------------------------------------
# Every stage runs even when an earlier one fails, and the pending list is
# printed last, so that one CI log shows the whole state.
test:
	status=0; \
	$(MAKE) --no-print-directory char || status=1; \
	tclsh tests/all.tcl || status=1; \
	$(MAKE) --no-print-directory reports || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

unit: char
	tclsh tests/all.tcl

signoff: layout
	status=0; \
	for config in $(CONFIGS); do \
		signoff run signoff/$$config.toml || status=1; \
	done; \
	exit $$status

pending:
	@echo "------------------------------------------------------------------"
	@echo "signoff/pending: open items"
	@echo "------------------------------------------------------------------"
	@grep -Ev '^[[:space:]]*(#|$$)' signoff/pending

clean:
	rm -rf build
