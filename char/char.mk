# Fanout sweeps, logical-effort fits and their h = 5 check

CHAR_GATES := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1 \
	sky130_fd_sc_hd__a22oi_1 zedet_sc_hd__clkinv_1 zedet_sc_hd__tgmux2i_1
GATES ?= $(CHAR_GATES)
CHAR_NETLISTS := $(sort $(patsubst %,build/extracted/%.spice,sky130_fd_sc_hd__inv_1 $(GATES)))
CHAR := tclsh char/main.tcl

.PHONY: fits ff check-fits fits-doc clkq characterise characterise-leaf char-doc select-overlap

# Simulation runs depend on the deck writers only, so a change to a writer of
# reports, Liberty or another bench leaves them current.
CHAR_REPORTERS := $(addprefix char/,capture_bench.tcl char_doc.tcl fits_doc.tcl margins.tcl \
	liberty.tcl verilog.tcl kit_reference.tcl single_edge_doc.tcl clkq.tcl overlap.tcl)
CHAR_SOURCES := $(filter-out $(CHAR_REPORTERS),$(wildcard char/*.tcl))

# ss and tt as two circuits of one ngspice session, each with every gate
fits: build/fits/ss_125C_1v60.tcl build/fits/tt_027C_1v80.tcl
build/fits/ss_125C_1v60.tcl build/fits/tt_027C_1v80.tcl &: $(CHAR_NETLISTS) $(CHAR_SOURCES)
	$(CHAR) sweep --target fits --gates "$(GATES)" ss_125C_1v60 tt_027C_1v80

ff: build/fits/ff_n40C_1v95.tcl
build/fits/ff_n40C_1v95.tcl: $(CHAR_NETLISTS) $(CHAR_SOURCES)
	$(CHAR) sweep --target ff --gates "$(GATES)" ff_n40C_1v95

# Reads the committed views/fits as they stand; it must never remake them,
# because a fault patch there has to reach the check.
check-fits:
	@start=$$SECONDS; $(CHAR) check --gates "$(GATES)"; status=$$?; echo "time check-fits: $$((SECONDS - start)) s"; exit $$status

fits-doc:
	$(CHAR) doc

# Clock-to-Q bench of each sized flip-flop and of the kit's dfxtp_1, one ngspice process per
# corner in parallel. CLKQ_CELLS can name a single cell.
CLKQ_CELLS ?= $(SIZED_CELLS) sky130_fd_sc_hd__dfxtp_1
CLKQ_CORNERS := ss_125C_1v60 tt_027C_1v80 ff_n40C_1v95
CLKQ_RESULTS := $(foreach cell,$(CLKQ_CELLS),$(CLKQ_CORNERS:%=build/clkq/$(cell)/%.tcl))

clkq: $(CLKQ_RESULTS)
$(CLKQ_CORNERS:%=build/clkq/\%/%.tcl) &: build/extracted/%.spice build/extracted/sky130_fd_sc_hd__inv_1.spice $(CHAR_SOURCES) char/clkq.tcl
	@start=$$SECONDS; $(CHAR) clkq $* $(CLKQ_CORNERS); status=$$?; echo "time clkq $*: $$((SECONDS - start)) s"; exit $$status

# Select overlap of Topology C's AOI22 at every clock edge, one ngspice process per corner
OVERLAP_CELLS := zedet_sc_hd__detff_aoi_1
OVERLAP_RESULTS := $(foreach cell,$(OVERLAP_CELLS),$(CLKQ_CORNERS:%=build/overlap/$(cell)/%.tcl))

select-overlap: $(OVERLAP_RESULTS)
$(CLKQ_CORNERS:%=build/overlap/\%/%.tcl) &: build/extracted/%.spice build/extracted/sky130_fd_sc_hd__inv_1.spice char/overlap.tcl
	@start=$$SECONDS; $(CHAR) overlap $* $(CLKQ_CORNERS); status=$$?; echo "time overlap $*: $$((SECONDS - start)) s"; exit $$status

# The sizing document sets dff_ms_1 beside dfxtp_1
sizing-doc: $(CLKQ_CORNERS:%=build/clkq/sky130_fd_sc_hd__dfxtp_1/%.tcl)

# Characterisation for the Liberty writer, one ngspice process per cell and corner, all in parallel
CHAR_CELLS ?= zedet_sc_hd__detff_tg_1 zedet_sc_hd__detff_c2mos_1 zedet_sc_hd__detff_aoi_1 zedet_sc_hd__dff_ms_1
CHAR_CORNERS := ss_125C_1v60 tt_027C_1v80 ff_n40C_1v95
CHAR_RESULTS := $(foreach cell,$(CHAR_CELLS),$(CHAR_CORNERS:%=build/char/results/$(cell)/%.tcl))

characterise: $(CHAR_RESULTS)
$(CHAR_RESULTS) &: $(CHAR_CELLS:%=build/extracted/%.spice) $(CHAR_CELLS:%=views/lef/%.lef) $(CHAR_SOURCES)
	@start=$$SECONDS; $(CHAR) characterise $(CHAR_CELLS) $(CHAR_CORNERS); status=$$?; echo "time characterise: $$((SECONDS - start)) s"; exit $$status

# Tables, capacitance, energy and leakage of the leaf gates, one ngspice process per cell and corner
LEAF_CELLS := zedet_sc_hd__clkinv_1 zedet_sc_hd__tgmux2i_1
LEAF_CORNERS := ss_125C_1v60 tt_027C_1v80 ff_n40C_1v95
LEAF_RESULTS := $(foreach cell,$(LEAF_CELLS),$(LEAF_CORNERS:%=build/char/results/$(cell)/%.tcl))

characterise-leaf: $(LEAF_RESULTS)
$(LEAF_RESULTS) &: $(LEAF_CELLS:%=build/extracted/%.spice) $(LEAF_CELLS:%=views/lef/%.lef) $(CHAR_SOURCES)
	@start=$$SECONDS; $(CHAR) characterise-leaf $(LEAF_CELLS) $(LEAF_CORNERS); status=$$?; echo "time characterise-leaf: $$((SECONDS - start)) s"; exit $$status
