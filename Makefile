MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON_EXE ?= python3
DESIGNS := primitives

.PHONY: setup gds pex lvs spec signoff test clean

gds:
	mkdir -p build/log
	for design in $(DESIGNS); do \
		DESIGN_SCRIPT=designs/$$design.tcl $(MAGIC) flow/batch.tcl < /dev/null > build/log/magic_$$design.log 2>&1 || { tail -20 build/log/magic_$$design.log; exit 1; }; \
	done
	$(PYTHON_EXE) flow/gds_layers.py build/gds/*.gds
