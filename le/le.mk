# Logical-effort sizer: worked examples of the lecture through size.tcl
LE_EXAMPLES := tests/cases/le/example1.path tests/cases/le/example2.path tests/cases/le/branching.path

.PHONY: size-examples
size-examples:
	@for path in $(LE_EXAMPLES); do echo "# $$path"; tclsh le/size.tcl $$path || exit 1; done
