# ==============================================================================
# Makefile          Build and check the tcam16x16 macro
# ==============================================================================

LEAVES  := tcam_cell replica_cell ml_sense sl_driver wr_driver row_decoder bias timing
ROWS    := word replica
XSCHEM  ?= xschem
PYTHON  ?= python3
export PDK := ihp-sg13g2

.DELETE_ON_ERROR:

SCH     := $(wildcard xschem/*.sch) $(wildcard xschem/*.sym)

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

.PHONY: all netlist rows stimulus layout clean test check demo plots
all: netlist rows stimulus layout

netlist: $(LEAVES:%=build/xschem/%.spice)

# A home folder without .xschem makes some parallel xschem runs exit with no
# netlist, and the undo buffer goes to memory for the same reason.
build/xschem/%.spice: xschem/%.sch $(SCH) xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	cd build/xschem && $(XSCHEM) -n -s -q -x --rcfile ../../xschem/xschemrc \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o . -N $*.spice ../../xschem/$*.sch > $*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "missing symbol in $@"; exit 1; }

# ------------------------------------------------------------------------------
# Row netlists for signoff: the hand-written row with its leaves
# ------------------------------------------------------------------------------

rows: build/spice/word.spice build/spice/replica.spice

build/spice/word.spice: spice/word.spice build/xschem/tcam_cell.spice build/xschem/ml_sense.spice
	@mkdir -p build/spice
	cat $^ > $@

build/spice/replica.spice: spice/replica.spice build/xschem/replica_cell.spice build/xschem/ml_sense.spice
	@mkdir -p build/spice
	cat $^ > $@

# ------------------------------------------------------------------------------
# Bench stimulus
# ------------------------------------------------------------------------------

stimulus: build/stim/pattern.inc build/stim/search.inc build/stim/leakage.inc build/stim/margin.inc build/stim/mode.inc build/stim/mode_trim.inc build/stim/trim.inc \
          build/stim/power_toggle.inc

build/stim/pattern.inc: scripts/pattern.py scripts/stimulus.py
	$(PYTHON) scripts/pattern.py build/stim

build/stim/search.inc: scripts/search.py scripts/stimulus.py
	$(PYTHON) scripts/search.py build/stim

build/stim/leakage.inc: scripts/leakage.py scripts/stimulus.py
	$(PYTHON) scripts/leakage.py build/stim

build/stim/power_toggle.inc: scripts/power_toggle.py scripts/search.py scripts/stimulus.py
	$(PYTHON) scripts/power_toggle.py build/stim

build/stim/margin.inc: scripts/margin.py scripts/stimulus.py
	$(PYTHON) scripts/margin.py build/stim

build/stim/trim.inc: scripts/trim.py scripts/margin.py scripts/stimulus.py
	$(PYTHON) scripts/trim.py build/stim

build/stim/mode.inc: scripts/mode.py scripts/search.py scripts/margin.py scripts/stimulus.py
	$(PYTHON) scripts/mode.py build/stim

build/stim/mode_trim.inc: scripts/mode_trim.py scripts/mode.py scripts/search.py scripts/stimulus.py
	$(PYTHON) scripts/mode_trim.py build/stim

test:
	$(PYTHON) -m pytest -q tests

# The README's test command: the measurement tests, then the whole sign-off.
check: all test
	signoff run signoff/tcam.toml

# The README's main job: write and search at typical, then time three searches.
PATTERN_RUN := build/signoff/tcam.sim.pattern/spec/pattern/typ
demo: all
	signoff sim signoff/tcam.toml pattern --corner typ
	$(PYTHON) scripts/pattern_check.py show $(PATTERN_RUN)/pattern.txt build/stim/pattern_expect.txt 1.2
	signoff sim signoff/tcam.toml search --corner typ

# Plots for the datasheet, from the search runs of the last whole sign-off
SEARCH_RUNS := build/signoff/tcam/spec/search
plots:
	$(PYTHON) scripts/plot_supply.py $(SEARCH_RUNS)/typ/search.txt build/stim/search_expect.txt doc/vddml_current_typ.png
	$(PYTHON) scripts/plot_supply.py $(SEARCH_RUNS)/fast/search.txt build/stim/search_expect.txt doc/vddml_current_fast.png

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Layout: leaf cells and their rows, drawn by Magic from layout/*.tcl
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC    := MAGTYPE=mag magic -dnull -noconsole -rcfile $(MAGICRC)

layout: build/layout/word.gds build/layout/replica.gds

build/layout/tcam_cell.gds build/layout/replica_cell.gds build/layout/ml_sense.gds: build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/layout
	rm -f build/layout/$*.mag
	cd build/layout && $(MAGIC) ../../layout/$*.tcl < /dev/null > $*.log 2>&1
	@grep -q '^$*: .* drc 0$$' build/layout/$*.log || { grep -A20 '^$*: ' build/layout/$*.log; exit 1; }

build/layout/tcam_row.gds build/layout/replica_row.gds: build/layout/%_row.gds: layout/rows.tcl layout/common.tcl build/layout/%_cell.gds
	rm -f build/layout/$*_row.mag
	cd build/layout && ROW=$* $(MAGIC) ../../layout/rows.tcl < /dev/null > $*_row.log 2>&1
	@grep -q '^$*_row: .* drc 0$$' build/layout/$*_row.log || { grep -A20 '^$*_row: ' build/layout/$*_row.log; exit 1; }

build/layout/word.gds: layout/word.tcl layout/common.tcl build/layout/tcam_row.gds build/layout/ml_sense.gds
	rm -f build/layout/word.mag
	cd build/layout && ROW=tcam $(MAGIC) ../../layout/word.tcl < /dev/null > word.log 2>&1
	@grep -q '^word: .* drc 0$$' build/layout/word.log || { grep -A20 '^word: ' build/layout/word.log; exit 1; }

build/layout/replica.gds: layout/word.tcl layout/common.tcl build/layout/replica_row.gds build/layout/ml_sense.gds
	rm -f build/layout/replica.mag
	cd build/layout && ROW=replica $(MAGIC) ../../layout/word.tcl < /dev/null > replica.log 2>&1
	@grep -q '^replica: .* drc 0$$' build/layout/replica.log || { grep -A20 '^replica: ' build/layout/replica.log; exit 1; }

# Picture of the drawn word for the datasheet
PYTHON_EXE ?= python3
doc/word_layout.png: layout/picture.py build/layout/word.gds
	$(PYTHON_EXE) layout/picture.py build/layout/word.gds $@

# ------------------------------------------------------------------------------
# Corner crossings, outside CI
# ------------------------------------------------------------------------------
# Each block's shortest bench at the four corners of crossings/crossings.toml.
# The corners of one bench run in turn, because signoff empties the bench's
# run folder at each start.

CROSSINGS        := sf_hot_bcs ff_cold_wcs ml_low ml_high
CROSSING_BENCHES := margin preamp_dc ml_source_iv

.PHONY: crossings
crossings: $(CROSSING_BENCHES:%=build/crossings/%.txt)
	@cat $^

build/crossings/%.txt: all
	@mkdir -p build/crossings
	@rm -f $@.part
	@for corner in $(CROSSINGS); do \
	  signoff sim crossings/crossings.toml $* --corner $$corner --samples 0 > build/crossings/$*.$$corner.log 2>&1; \
	  grep '^row ' build/crossings/$*.$$corner.log >> $@.part \
	    || echo "$* $$corner: no figure, see build/crossings/$*.$$corner.log" >> $@.part; \
	done
	@mv $@.part $@
