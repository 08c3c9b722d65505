PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BLOCKS := $(sort $(basename $(notdir $(wildcard layout/blocks/*.tcl))))
CELLS := $(sort $(basename $(notdir $(wildcard layout/reference/*.tcl))) $(BLOCKS))
LAYOUT_SOURCES := layout/make_cell.tcl $(wildcard layout/lib/*.tcl) $(wildcard layout/primitives/*.tcl)
COUPLING_CELLS := input_pair fold_mirror load_mirror

SIZING_SOURCES := $(wildcard sizing/*.tcl sizing/decks/*.sp) signoff/column.limits.toml

.PHONY: all layouts netlists signoff test own-tests coupling sizing sizing-check schematics-check folding clean row-timing
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: layouts signoff

include mk/xschem.mk
include mk/layout_check.mk

layouts: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: $$(wildcard layout/reference/%.tcl layout/blocks/%.tcl) build/xschem/%.spice $(LAYOUT_SOURCES)
	@mkdir -p build/gds
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/make_cell.tcl > build/gds/$*.log 2>&1 \
		|| { cat build/gds/$*.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# the integrator builds the blocks that it places from their own scripts and netlists
build/gds/integrator.gds: layout/blocks/ota.tcl $(foreach cell,feedback_bank hold_switch injection_bank,layout/reference/$(cell).tcl) \
	$(foreach cell,ota feedback_bank hold_switch injection_bank injection_driver,build/xschem/$(cell).spice)

build/extracted/%.spice: build/gds/%.gds build/xschem/%.spice
	signoff extract signoff/column.toml $*
	@test -s $@ || { echo "signoff wrote no $@"; exit 1; }

coupling: $(COUPLING_CELLS:%=build/extracted/%.spice)
	@mkdir -p build/tests
	tclsh tests/coupling.tcl > build/tests/coupling.log 2>&1 || { cat build/tests/coupling.log; exit 1; }
	@grep -E "^==== .* FAILED|largest|Total" build/tests/coupling.log || true

BANK := build/extracted/injection_bank.spice

# The study writes its page and the sizes file, both committed.
sizing: $(BANK)
	tclsh sizing/sizing.tcl

# The comparison of folding schemes runs outside CI and writes its own page.
folding: $(BANK)
	tclsh sizing/folding.tcl

# A fresh run into build/ must give the committed page and sizes file.
sizing-check: $(BANK)
	@mkdir -p build/tests
	tclsh sizing/sizing.tcl -build build/sizing -doc build/sizing/sizing.rst -sizes build/sizing/sizes.spice \
		> build/tests/sizing_check.log 2>&1 || { cat build/tests/sizing_check.log; exit 1; }
	@cat build/tests/sizing_check.log
	@diff -u doc/sizing.rst build/sizing/sizing.rst && diff -u sizing/sizes.spice build/sizing/sizes.spice \
		|| { echo "doc/sizing.rst or sizing/sizes.spice differs from a fresh run of make sizing"; exit 1; }

# The committed schematics must equal a fresh run of their generator.
schematics-check: sizing/sizes.spice xschem/from_sizes.tcl
	@mkdir -p build/tests/schematics
	tclsh xschem/from_sizes.tcl -out build/tests/schematics
	@for cell in input_pair ota; do \
		diff -u xschem/$$cell.sch build/tests/schematics/$$cell.sch > /dev/null \
			|| { echo "xschem/$$cell.sch differs from a fresh run of xschem/from_sizes.tcl"; exit 1; }; \
	done

signoff: layouts netlists
	signoff run signoff/column.toml

MAGIC_SUITES := generators tgate_tests cap_array_tests
TCL_SUITES := bench_checks workflow bench_logic sizing_tests sizing_switch_tests ota_routes from_sizes_tests linearity_fit time_step
SUITES := $(MAGIC_SUITES) $(TCL_SUITES) layout_check coupling

# Every suite runs even when an earlier one failed, and the target fails at the
# end if any did. A suite that stops before writing its counts fails the summary.
own-tests: netlists layouts $(BANK) $(COUPLING_CELLS:%=build/extracted/%.spice)
	@mkdir -p build/tests
	@rm -f build/tests/*.result build/tests/summary
	@failed=0; \
	for suite in $(MAGIC_SUITES); do \
		echo "magic tests/$$suite.tcl"; \
		magic -dnull -noconsole -rcfile $(MAGICRC) tests/$$suite.tcl > build/tests/$$suite.log 2>&1 \
			|| { cat build/tests/$$suite.log; failed=1; }; \
		grep -E "^==== .* FAILED|Total" build/tests/$$suite.log; \
	done; \
	for suite in $(TCL_SUITES); do \
		echo "tclsh tests/$$suite.tcl"; \
		tclsh tests/$$suite.tcl > build/tests/$$suite.log 2>&1 || { cat build/tests/$$suite.log; failed=1; }; \
		grep -E "^==== .* FAILED|Total" build/tests/$$suite.log; \
	done; \
	tclsh tests/layout_check.tcl || failed=1; \
	$(MAKE) --no-print-directory coupling || failed=1; \
	$(MAKE) --no-print-directory sizing-check || failed=1; \
	$(MAKE) --no-print-directory schematics-check || failed=1; \
	tclsh tests/summary.tcl build/tests $(SUITES) || failed=1; \
	exit $$failed

test: own-tests check-layout signoff

clean:
	rm -rf build

# CPU time of one row window at tt and ss hot, for the CI budget
row-timing: $(BANK)
	tclsh sizing/row_timing.tcl
