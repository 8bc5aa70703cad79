PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(MAGICRC)
STAGE := bash flow/stage.sh
VENV_PY := build/venv/bin/python
DESIGNS := primitives spst lshift
SHUNT_CELLS := sw2 shunt300 shunt_min shunt_long shunt_many
SPIRAL_CELLS := lc spiral_sw
CONFIGS := primitives spst

export PDK_ROOT PYTHON_EXE

.PHONY: setup venv-check layout-image gds pex pex-tests checks guard-ring guard-figure resistor-layers lvs spec signoff sizing driver-study own-tests test clean

setup:
	$(STAGE) setup bash flow/setup.sh

# Targets that run the project's Python stop here on a clone without make setup
venv-check:
	@test -x $(VENV_PY) || { echo "make: $(VENV_PY) is missing; run make setup first" >&2; exit 1; }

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
	for cell in $(SPIRAL_CELLS); do \
		$(PYTHON_EXE) flow/spiral_lef.py $$cell --gds build/gds/$$cell.gds --mag-dir build/mag --out build/lef/$$cell.lef \
			|| exit 1; \
	done

# Magic's extraction of every cell signed off on the project's own netlist, with
# the isolation-well junctions added, and the spirals as inductor3 with their
# model values; runs on build/gds as it stands
PEX_CELLS := $(SHUNT_CELLS)

pex:
	$(STAGE) pex $(MAKE) --no-print-directory pex-cells

.PHONY: pex-cells
pex-cells: venv-check
	rm -rf build/pex
	signoff extract -D extracted= signoff/primitives.toml $(PEX_CELLS)
	for cell in $(PEX_CELLS); do \
		$(PYTHON_EXE) flow/pex.py $$cell --gds build/gds/$$cell.gds --extracted build/extracted/$$cell.spice \
			--limits signoff/primitives.limits.toml --ground gnd --out build/pex/$$cell.spice || exit 1; \
	done
	for cell in $(SPIRAL_CELLS); do \
		$(VENV_PY) flow/spiral_pex.py $$cell --gds build/gds/$$cell.gds --mag-dir build/mag \
			--schematic build/netlist/$$cell.spice --out build/pex/$$cell.spice --work build/pex/work/$$cell || exit 1; \
	done
	$(VENV_PY) flow/spst_pex.py gintar_spst --gds build/gds/gintar_spst.gds --mag-dir build/mag \
		--schematic build/netlist/gintar_spst.spice --limits signoff/spst.limits.toml \
		--out build/pex/gintar_spst.spice --work build/pex/work/gintar_spst

checks: gds pex
	$(STAGE) guard_ring $(MAKE) --no-print-directory guard-ring
	$(STAGE) resistor_layers $(MAKE) --no-print-directory resistor-layers

# Reads build/gds as it stands, so that a planted fault is judged on its own build
GUARD_CELLS := $(SHUNT_CELLS) gintar_spst

guard-ring:
	status=0; \
	for cell in $(GUARD_CELLS); do \
		$(PYTHON_EXE) checks/guard_ring.py build/gds/$$cell.gds $$cell || status=1; \
	done; \
	exit $$status

# The switch's devices inside its signoff run, as the guard bench
guard-figure:
	@$(PYTHON_EXE) checks/guard_ring.py --figure $(if $(NETLIST),--extracted $(NETLIST)) build/gds/gintar_spst.gds gintar_spst

# Every drawn cell; signoff runs it with LAYER_FLAGS=--figure as the layers bench
LAYER_GDS ?= build/gds/*.gds

resistor-layers:
	@$(PYTHON_EXE) checks/resistor_layers.py --mag-dir build/mag --netlist-dir build/netlist $(LAYER_FLAGS) $(LAYER_GDS)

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

# Picture of the switch for doc/spst_layout.md, from the GDS as it stands
layout-image:
	$(PYTHON_EXE) flow/layout_image.py build/gds/gintar_spst.gds doc/spst_layout.png

# The whole sizing study with kit devices; not part of make test
sizing: venv-check
	$(STAGE) sizing $(VENV_PY) -m sizing

# The driver's supply forms with the switch's schematic at every corner; not part of make test
driver-study: venv-check
	$(STAGE) driver_study $(VENV_PY) -m sizing.driver

own-tests: venv-check
	$(STAGE) own_tests $(VENV_PY) -m pytest -p no:cacheprovider -v -rfExX $(ARGS) $(if $(filter tests/%,$(ARGS)),,tests)

# The extracted switch's loss and isolation at ss_hot by signoff's bench and
# by the sizing study's own AC path; needs make pex's netlist
pex-tests: venv-check gds pex
	$(STAGE) pex_tests $(VENV_PY) tests/pex_crosscheck.py

test:
	status=0; \
	$(MAKE) --no-print-directory own-tests || status=1; \
	$(MAKE) --no-print-directory -k checks pex-tests signoff || status=1; \
	exit $$status

clean:
	rm -rf build
