PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(MAGICRC)
STAGE := bash flow/stage.sh
VENV_PY := build/venv/bin/python
DESIGNS := primitives
SHUNT_CELLS := sw2 shunt300 shunt_min shunt_long shunt_many
CONFIGS := primitives spst

export PDK_ROOT PYTHON_EXE

.PHONY: setup gds pex checks guard-ring lvs spec signoff sizing own-tests test clean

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

checks: gds pex
	$(STAGE) guard_ring $(MAKE) --no-print-directory guard-ring

# Reads build/gds as it stands, so that a planted fault is judged on its own build
guard-ring:
	status=0; \
	for cell in $(SHUNT_CELLS); do \
		$(PYTHON_EXE) checks/guard_ring.py build/gds/$$cell.gds $$cell || status=1; \
	done; \
	exit $$status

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

# The whole sizing study with kit devices; not part of make test
sizing:
	$(STAGE) sizing $(VENV_PY) -m sizing

own-tests:
	$(STAGE) own_tests $(VENV_PY) tests/run.py

test:
	status=0; \
	$(MAKE) --no-print-directory own-tests || status=1; \
	$(MAKE) --no-print-directory -k checks signoff || status=1; \
	exit $$status

clean:
	rm -rf build
