MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := input_pair fold_mirror load_mirror nwell_ring_ref ptap_ring_ref
LAYOUT_SOURCES := layout/make_cell.tcl layout/lib/draw.tcl $(wildcard layout/primitives/*.tcl)

.PHONY: all layouts netlists signoff test own-tests clean
.DELETE_ON_ERROR:

all: layouts signoff

include mk/xschem.mk

layouts: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/reference/%.tcl build/xschem/%.spice $(LAYOUT_SOURCES)
	@mkdir -p build/gds
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/make_cell.tcl > build/gds/$*.log 2>&1 \
		|| { cat build/gds/$*.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

signoff: layouts netlists
	signoff run signoff/column.toml

own-tests: netlists
	@mkdir -p build/tests
	@rm -f build/tests/*.result build/tests/summary
	magic -dnull -noconsole -rcfile $(MAGICRC) tests/generators.tcl > build/tests/generators.log 2>&1 \
		|| { cat build/tests/generators.log; exit 1; }
	@grep -E "^==== .* FAILED|Total" build/tests/generators.log || true
	tclsh tests/bench_checks.tcl
	@tclsh tests/summary.tcl build/tests generators bench_checks

test: own-tests signoff

clean:
	rm -rf build
