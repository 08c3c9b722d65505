XSCHEM_CELLS = $(sort $(basename $(notdir $(wildcard xschem/*.sch))))
XSCHEM_RCFILE = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_NETLIST = xschem -n -s -q -x --rcfile $(XSCHEM_RCFILE) --tcl 'set undo_type memory; set lvs_netlist 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem'

.PHONY: netlists
netlists: $(XSCHEM_CELLS:%=build/xschem/%.spice)

# xschem exits 0 when a symbol is not found and leaves only a comment in
# place of the device, so the output is checked before it is kept. On a
# truncated or empty schematic it exits 10 and prints nothing.
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@rm -f $@ $@.tmp
	@test -f $(XSCHEM_RCFILE) || { echo "$@: no xschemrc at $(XSCHEM_RCFILE)" >&2; exit 1; }
	@mkdir -p $(@D) "$$HOME/.xschem"
	@echo "xschem netlists $<"
	@$(XSCHEM_NETLIST) -o $(@D) -N $(@F).tmp $< </dev/null > $@.log 2>&1; status=$$?; \
	if [ $$status -ne 0 ]; then \
		echo "$<: xschem failed with status $$status, and printed:" >&2; \
		if [ -s $@.log ]; then cat $@.log >&2; else echo "(nothing)" >&2; fi; \
		rm -f $@.tmp; exit 1; \
	fi
	@grep -q '^\.subckt $* ' $@.tmp || { echo "$@: no .subckt $* line" >&2; rm -f $@.tmp; exit 1; }
	@! grep -q 'IS MISSING' $@.tmp || { echo "$@: missing symbol" >&2; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@

# a block's netlist holds the subcircuits of the cells that it places
build/xschem/integrator.spice: $(foreach cell,ota feedback_bank hold_switch injection_bank injection_driver,xschem/$(cell).sch xschem/$(cell).sym)
