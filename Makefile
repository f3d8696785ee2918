PYTHON       := build/venv/bin/python
HDL21_PYTHON := build/hdl21-venv/bin/python
RULES        := rules/ixrow33.json
CELLS        := INV_X1 TIEHI TIELO TAP CFGLAT RMUX2
CONFIG       := signoff/ixrow33.toml

GDS   := $(CELLS:%=build/gds/%.gds)
SPICE := $(CELLS:%=build/spice/%.spice)

.PHONY: all cells views update-views signoff test venv clean

all: cells views

venv: build/venv/.done build/hdl21-venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install -q -r requirements.txt
	touch $@

build/hdl21-venv/.done: schematics/requirements.txt schematics/venv.sh
	bash schematics/venv.sh
	touch $@

# layouts from sticks
cells: $(GDS)

build/gds/%.gds: sticks/%.stick $(RULES) ixrowdecks/stick.py ixrowdecks/rules.py rules/schema.json | build/venv/.done
	$(PYTHON) -m ixrowdecks.stick --rules $(RULES) --out build/gds $<

# views, built apart from the committed ones so that signoff can compare them
views: build/lef/ixrow33.lef $(SPICE)

build/spice/%.spice: schematics/%.py schematics/netlist.py | build/hdl21-venv/.done
	$(HDL21_PYTHON) schematics/netlist.py --out build/spice $*

build/lef/ixrow33.lef: $(GDS) $(SPICE) ixrowdecks/lef.py | build/venv/.done
	$(PYTHON) -m ixrowdecks.lef --rules $(RULES) --spice build/spice --out $@ $(GDS)

update-views: views
	mkdir -p views/lef views/spice
	cp build/lef/ixrow33.lef views/lef/
	cp $(SPICE) views/spice/

signoff: cells views
	signoff run $(CONFIG)

test: cells views
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build/gds build/lef build/spice build/signoff
