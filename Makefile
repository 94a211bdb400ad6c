PYTHON := python3

SIZING := designs/si_cell_sky130/sizing.yaml
TEMPLATE := templates/si_cell.sp.j2
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: main setup size netlists layout op test signoff clean

main: setup size netlists layout op

setup:
	PIP_ROOT_USER_ACTION=ignore $(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]'

size:
	$(PYTHON) -m almsi.cli size specs/si_core_sky130.yaml --seed 1 --replace

netlists:
	$(PYTHON) -m almsi.netlist $(SIZING) $(TEMPLATE) cells/si_cell.spice

# Magic reads its script from the layout folder and gets no terminal, so it never waits for input.
layout:
	@test -f "$(MAGICRC)" || { echo "no Magic start-up file at $(MAGICRC), so PDK_ROOT is wrong or unset" >&2; exit 1; }
	mkdir -p build/layout build/gds
	$(PYTHON) layout/si_core.py build/layout/si_core.tcl
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) si_core.tcl < /dev/null
	$(PYTHON) layout/si_cell.py build/layout/si_cell.tcl
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) si_cell.tcl < /dev/null

op:
	$(PYTHON) -m benches.op

test: setup netlists layout
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/si_cell.toml

clean:
	rm -rf build .pytest_cache almsi.egg-info
	find . -name __pycache__ -type d -prune -exec rm -rf {} +
