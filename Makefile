PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(MAGICRC)
STAGE := bash flow/stage.sh
DESIGNS := primitives
CONFIGS := primitives spst

export PDK_ROOT PYTHON_EXE

.PHONY: setup gds pex lvs spec signoff own-tests test clean

setup:
	$(STAGE) setup bash flow/setup.sh

gds:
	rm -rf build/gds build/mag build/lef build/netlist
	mkdir -p build/log
	$(STAGE) gds $(MAKE) --no-print-directory views

.PHONY: views
views:
	for design in $(DESIGNS); do \
		DESIGN_SCRIPT=designs/$$design.tcl $(MAGIC) flow/batch.tcl < /dev/null > build/log/magic_$$design.log 2>&1 \
			|| { tail -20 build/log/magic_$$design.log; exit 1; }; \
	done
	$(PYTHON_EXE) flow/gds_layers.py --mag-dir build/mag build/gds/*.gds

# No block holds the spiral yet, so no block needs the project's own extraction
pex:
	@echo "pex: no block needs the project's own extracted netlist yet"

lvs spec: gds pex
	status=0; \
	for config in $(CONFIGS); do signoff run signoff/$$config.toml --only $@ || status=1; done; \
	exit $$status

signoff: gds pex
	status=0; \
	for config in $(CONFIGS); do \
		$(STAGE) signoff_$$config signoff run signoff/$$config.toml || status=1; \
	done; \
	exit $$status

own-tests:
	$(STAGE) own_tests $(PYTHON_EXE) tests/run.py

test:
	status=0; \
	$(MAKE) --no-print-directory own-tests || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

clean:
	rm -rf build
