# layout/Makefile.inc: the drawn core (the Makefile includes it)
#   make layout       ringamp, cmfb and core drawn by Magic from layout/core.tcl into build/layout/
#                     (signoff/core.toml reads them; run it before signoff run signoff/core.toml)
#   make layout-png   doc/core-layout.png from build/layout/core.gds (KLayout)
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png
layout:
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/run.tcl </dev/null >build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@grep -q "layout written" build/layout.log || { tail -20 build/layout.log; exit 1; }

layout-png: layout
	$(PYTHON_EXE) layout/png.py build/layout/core.gds doc/core-layout.png
