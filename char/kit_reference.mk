# The kit's inv_1 and dfxtp_1 through our characteriser at the kit's corners, for signoff's reference check

KIT_CORNERS := ss_100C_1v60 tt_025C_1v80 ff_n40C_1v95
KIT_LEAF_CELLS := sky130_fd_sc_hd__inv_1
KIT_FLOP_CELLS := sky130_fd_sc_hd__dfxtp_1
KIT_LIB_CELLS := $(KIT_LEAF_CELLS) $(KIT_FLOP_CELLS)
KIT_LIB_PREFIX := zedet_kit_reference
KIT_LEAF_RESULTS := $(foreach cell,$(KIT_LEAF_CELLS),$(KIT_CORNERS:%=build/char/results/$(cell)/%.tcl))
KIT_FLOP_RESULTS := $(foreach cell,$(KIT_FLOP_CELLS),$(KIT_CORNERS:%=build/char/results/$(cell)/%.tcl))
KIT_LIBS := $(KIT_CORNERS:%=build/lib/kit_reference/$(KIT_LIB_PREFIX)__%.lib)
KIT_REPORT_CONFIG := build/kit_reference/every_corner.toml

.PHONY: characterise-kit kit-lib kit-reference kit-reference-report

characterise-kit: $(KIT_LEAF_RESULTS) $(KIT_FLOP_RESULTS)
$(KIT_LEAF_RESULTS) &: $(KIT_LEAF_CELLS:%=build/extracted/%.spice) $(CHAR_SOURCES)
	@start=$$SECONDS; $(CHAR) characterise-leaf $(KIT_LEAF_CELLS) $(KIT_CORNERS); status=$$?; echo "time characterise-kit leaf: $$((SECONDS - start)) s"; exit $$status

$(KIT_FLOP_RESULTS) &: $(KIT_FLOP_CELLS:%=build/extracted/%.spice) $(CHAR_SOURCES)
	@start=$$SECONDS; $(CHAR) characterise $(KIT_FLOP_CELLS) $(KIT_CORNERS); status=$$?; echo "time characterise-kit flop: $$((SECONDS - start)) s"; exit $$status

kit-lib: $(KIT_LIBS)
build/lib/kit_reference/$(KIT_LIB_PREFIX)__%.lib: $(foreach cell,$(KIT_LIB_CELLS),$(RESULTS)/$(cell)/%.tcl) char/liberty.tcl char/corners.tcl cells/schematic.tcl
	@mkdir -p build/lib/kit_reference
	tclsh char/liberty.tcl --library $(KIT_LIB_PREFIX) $* $@ $(RESULTS) $(KIT_LIB_CELLS)

# The CI configuration, which leaves out the corners listed in signoff/pending
kit-reference: kit-lib
	@start=$$SECONDS; signoff run signoff/kit_reference.toml; status=$$?; echo "time signoff kit_reference: $$((SECONDS - start)) s"; exit $$status

# Every corner kept, whatever the CI configuration drops, and the medians written into
# doc/characterisation.rst with the commit they were measured at
kit-reference-report: kit-lib
	tclsh char/kit_reference.tcl config signoff/kit_reference.toml $(KIT_REPORT_CONFIG) $(KIT_CORNERS)
	signoff run $(KIT_REPORT_CONFIG) || true
	tclsh char/kit_reference.tcl report build/signoff/kit_reference doc/kit_reference_figures.rst "$(CHAR_DOC_COMMIT)" $(KIT_CORNERS)

# The kit's dfxtp_1 at the study corners, beside our single-edge reference in
# doc/single_edge_figures.rst. ff_n40C_1v95 is also a kit corner, so that result comes from the
# kit's rule above.
DFXTP_RESULTS := $(CHAR_CORNERS:%=build/char/results/sky130_fd_sc_hd__dfxtp_1/%.tcl)
DFXTP_OWN_CORNERS := $(filter-out $(KIT_CORNERS),$(CHAR_CORNERS))
DFXTP_OWN_RESULTS := $(DFXTP_OWN_CORNERS:%=build/char/results/sky130_fd_sc_hd__dfxtp_1/%.tcl)

.PHONY: characterise-dfxtp
characterise-dfxtp: $(DFXTP_RESULTS) $(CHAR_CORNERS:%=build/char/results/zedet_sc_hd__dff_ms_1/%.tcl)
	tclsh char/single_edge_doc.tcl doc/single_edge_figures.rst "$(CHAR_DOC_COMMIT)" $(CHAR_CORNERS)

$(DFXTP_OWN_RESULTS) &: build/extracted/sky130_fd_sc_hd__dfxtp_1.spice $(CHAR_SOURCES)
	@start=$$SECONDS; $(CHAR) characterise sky130_fd_sc_hd__dfxtp_1 $(DFXTP_OWN_CORNERS); status=$$?; echo "time characterise-dfxtp: $$((SECONDS - start)) s"; exit $$status
