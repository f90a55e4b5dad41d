VENV ?= .venv
PYTHON ?= $(VENV)/bin/python
DESIGN ?= design/stack_pa.toml
VIEWS ?= spice,gds,lef

.PHONY: block install emit lef switch size sweep sim test pytest signoff pending clean

block: install emit

# pip builds in the source folder, so it is given a copy to keep build/ and the
# tree free of setuptools output.
install:
	test -x $(PYTHON) || python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check "setuptools>=61" wheel
	stage=$$(mktemp -d) && cp -R pyproject.toml shale_stack "$$stage" && \
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-build-isolation "$$stage[test]"; \
	status=$$?; rm -rf "$$stage"; exit $$status

# Views come from the committed design file alone; nothing is re-sized here.
emit:
	$(PYTHON) -m shale_stack emit --design $(DESIGN) --out build --views $(VIEWS)

# Refresh the committed abstract from the last build.
lef: emit
	cp build/lef/hbt_stack.lef lef/hbt_stack.lef

# Renew the committed switch figures and drift study (needs ngspice).
switch:
	$(PYTHON) -m shale_stack switch --cell npn13g2 --nx 1,4,10 \
		--json design/switch_npn13g2.json --drift --csv design/drift_npn13g2.csv \
		--plot doc/drift_npn13g2.png

# The solver's proposal, for comparison with the committed design file; size never
# writes into design/.
size:
	$(PYTHON) -m shale_stack size --f0 45e9 --vcc 1.5 --stack 2 --rload auto \
		--out build/size/stack_pa.toml

# Renew the committed sweep plot and its data.
sweep:
	$(PYTHON) -m shale_stack sweep --rload 5:40:0.5 --out doc

# One or more benches at one corner on the schematic, with the environment's python
# first on PATH as make test has it. step_check needs large_signal in the same run.
BENCH ?= large_signal
CORNER ?= tt
sim:
	PATH="$(abspath $(VENV))/bin:$$PATH" signoff sim signoff/stack_pa.toml $(BENCH) \
		--corner $(CORNER) --schematic

# signoff's verdict is the last line.
test: pending pytest signoff

pytest:
	$(PYTHON) -m pytest -q

# The fault commands call python, which must be the environment's.
signoff:
	PATH="$(abspath $(VENV))/bin:$$PATH" signoff run signoff/stack_pa.toml

pending:
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
