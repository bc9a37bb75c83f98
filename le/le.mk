# Logical-effort sizer: worked examples of the lecture through size.tcl
LE_EXAMPLES := tests/cases/le/example1.path tests/cases/le/example2.path tests/cases/le/branching.path

.PHONY: size-examples sizes
size-examples:
	@for path in $(LE_EXAMPLES); do echo "# $$path"; tclsh le/size.tcl $$path || exit 1; done

# Cells sized from their topology paths, at the worst study corner from the committed fits. The
# leaf gates keep their hand-written unit sizes and are not listed here.
SIZED_CELLS := zedet_sc_hd__detff_tg_1 zedet_sc_hd__detff_c2mos_1 zedet_sc_hd__detff_aoi_1 zedet_sc_hd__dff_ms_1
# Topology C's clock path has a select NAND2 where the others have their second clock inverter,
# which the predicted-against-measured tables of the sizing document do not take yet. Its select
# overlap has a section of its own there.
SIZING_DOC_CELLS := $(filter-out zedet_sc_hd__detff_aoi_1,$(SIZED_CELLS))
SIZE_CORNER := ss_125C_1v60
SIZES := $(SIZED_CELLS:%=build/sizes/%.tcl)
LEAF_SIZES := $(filter-out $(SIZED_CELLS:%=views/sizes/%.tcl),$(wildcard views/sizes/*.tcl))

sizes: $(SIZES)

build/sizes/%.tcl: le/le.tcl le/cell.tcl le/size_cell.tcl cells/schematic.tcl cells/hd.tcl \
		$(wildcard cells/topology/*.tcl) $(wildcard views/fits/*.tcl) $(LEAF_SIZES)
	@mkdir -p build/sizes
	@tclsh le/size_cell.tcl $* cells/topology/$(topology_$*).tcl $(SIZE_CORNER) $@ > build/sizes/$*.report; \
		status=$$?; cat build/sizes/$*.report; exit $$status
