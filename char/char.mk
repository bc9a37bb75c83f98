# Fanout sweeps, logical-effort fits and their h = 5 check

CHAR_GATES := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1 \
	sky130_fd_sc_hd__a22oi_1 zedet_sc_hd__clkinv_1 zedet_sc_hd__tgmux2i_1
GATES ?= $(CHAR_GATES)
CHAR_NETLISTS := $(sort $(patsubst %,build/extracted/%.spice,sky130_fd_sc_hd__inv_1 $(GATES)))
CHAR := tclsh char/main.tcl

.PHONY: fits ff check-fits fits-doc

# ss and tt in one ngspice session per cell
fits: $(CHAR_NETLISTS)
	$(CHAR) sweep --target fits --gates "$(GATES)" ss_125C_1v60 tt_027C_1v80

ff: $(CHAR_NETLISTS)
	$(CHAR) sweep --target ff --gates "$(GATES)" ff_n40C_1v95

# Reads the committed views/fits as they stand; it must never remake them,
# because a fault patch there has to reach the check.
check-fits:
	@start=$$SECONDS; $(CHAR) check --gates "$(GATES)"; status=$$?; echo "time check-fits: $$((SECONDS - start)) s"; exit $$status

fits-doc:
	$(CHAR) doc
