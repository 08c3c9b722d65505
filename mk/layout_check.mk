LAYOUT_CHECK = python3 scripts/check_layout.py

.PHONY: check-layout layout-check-tests

# Every cell is checked and logged, and the target fails if any cell failed.
check-layout: $(CELLS:%=build/gds/%.gds)
	@mkdir -p build/check
	@failed=0; \
	for cell in $(CELLS); do \
		$(LAYOUT_CHECK) --classes layout/reference/classes.txt build/gds/$$cell.gds > build/check/$$cell.log 2>&1 || failed=1; \
		cat build/check/$$cell.log; \
	done; \
	exit $$failed

layout-check-tests: $(CELLS:%=build/gds/%.gds)
	@mkdir -p build/tests
	tclsh tests/layout_check.tcl
