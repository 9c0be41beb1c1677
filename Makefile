# ------------------------------------------------------------------------------
# Makefile: build and test orpine-sizer
# ------------------------------------------------------------------------------
export PDK := ihp-sg13g2
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set)
endif

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)

LAYOUT_SOURCES := layout/lib.tcl layout/gm_cell.tcl layout/tune_gen.tcl
CELLS          := gm_cell gm_cell_in tune_gen
CONFIGS        := gmc_biquad pierce_xo
BLOCKS         := gmc_biquad pierce_xo
SIZER          := bin/orpine-sizer

.PHONY: all layout char char-mc size write verify mc reports test unit signoff pending clean

all: write layout reports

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

size: char
	tclsh $(SIZER) size spec/gmc_biquad.tcl

write: size
	tclsh $(SIZER) write spec/gmc_biquad.tcl

# The offset rows of the prediction check read the samples of signoff's last
# run on the same netlist, so make test runs it after signoff.
verify: write
	tclsh $(SIZER) verify spec/gmc_biquad.tcl

# The offset row with more mismatch samples than CI takes, outside CI. Each
# corner's values are kept, because signoff sim empties its folder, and the
# prediction check holds the offset sigma to them. The cmrr and psrr rows
# follow at tt, each with its least sample printed.
SAMPLES ?= 100
mc: write
	rm -rf build/gmc_biquad/mc
	mkdir -p build/gmc_biquad/mc
	for corner in tt ss_hot ff_cold; do \
		signoff sim signoff/gmc_biquad.toml offset --schematic --corner $$corner \
			--samples $(SAMPLES) || exit 1; \
		cp build/signoff/gmc_biquad.sim.offset/spec/values.csv \
			build/gmc_biquad/mc/$$corner.csv || exit 1; \
	done
	tclsh $(SIZER) --only 'offset_sigma@*' --mc build/gmc_biquad/mc verify spec/gmc_biquad.tcl
	for bench in cmrr psrr; do \
		signoff sim signoff/gmc_biquad.toml $$bench --schematic --corner tt \
			--samples $(SAMPLES) || exit 1; \
		cp build/signoff/gmc_biquad.sim.$$bench/spec/values.csv \
			build/gmc_biquad/mc/$$bench.csv || exit 1; \
		tclsh bin/least-sample --samples $(SAMPLES) build/gmc_biquad/mc/$$bench.csv $$bench \
			|| exit 1; \
	done

# Trim and headroom at the spec's crossings, outside CI. It runs on the
# netlist of the last make write and does not write it again, because a new
# netlist would date the samples that make mc keeps.
.PHONY: crossings
crossings:
	tclsh $(SIZER) crossings spec/gmc_biquad.tcl

# gmc_biquad's report is written by size.
reports: char
	tclsh $(SIZER) report spec/pierce_xo.tcl

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
# One Magic process draws every cell of the written script in a clean folder,
# because Magic would load a stale generator cell of the same name from the
# working folder. Magic waits on its input after a failing script and still
# exits 0, so the input is /dev/null and the log is searched for the error.
layout: write
	rm -rf build/layout/gmc_biquad $(CELLS:%=build/layout/%.gds)
	mkdir -p build/layout/gmc_biquad
	cd build/layout/gmc_biquad && $(MAGIC) ../../gmc_biquad/gmc_biquad_layout.tcl \
		< /dev/null > magic.log 2>&1 || { cat magic.log; exit 1; }
	! grep -q '^Error parsing' build/layout/gmc_biquad/magic.log \
		|| { cat build/layout/gmc_biquad/magic.log; exit 1; }
	for cell in $(CELLS); do \
		test -s build/layout/gmc_biquad/$$cell.gds \
			|| { cat build/layout/gmc_biquad/magic.log; exit 1; }; \
		cp build/layout/gmc_biquad/$$cell.gds build/layout/$$cell.gds; \
	done

# ------------------------------------------------------------------------------
# Tests and signoff
# ------------------------------------------------------------------------------
# Every stage runs even when an earlier one fails, and the pending list is
# printed last, so that one CI log shows the whole state.
test:
	status=0; \
	$(MAKE) --no-print-directory write || status=1; \
	tclsh tests/all.tcl || status=1; \
	$(MAKE) --no-print-directory reports || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory verify || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

unit: write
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
