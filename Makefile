PYTHON       := build/venv/bin/python
HDL21_PYTHON := build/hdl21-venv/bin/python
RULES        := rules/ixrow33.json
CELLS        := INV_X1 TIEHI TIELO TAP CFGLAT RMUX2 BUF_X2 FILL1 FILL2
CONFIG       := signoff/ixrow33.toml
LIMITS       := signoff/ixrow33.limits.toml
CORNERS      := tt ss
LIBS         := build/lib/ixrow33_tt_3p30V_25C.lib build/lib/ixrow33_ss_3p00V_125C.lib
BUDGET       := 1500
# the slew and load at which the Verilog specify delays are read from the tt tables
SPECIFY_SLEW := 0.25
SPECIFY_LOAD := 0.015

GDS   := $(CELLS:%=build/gds/%.gds)
SPICE := $(CELLS:%=build/spice/%.spice)

.PHONY: all cells views extract characterise update-views update-models signoff test venv clean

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

# characterisation on the netlists that signoff extracts
extract: build/extracted/.done

build/extracted/.done: $(GDS) $(SPICE) build/lef/ixrow33.lef $(CONFIG)
	signoff extract $(CONFIG)
	touch $@

characterise: $(LIBS) build/verilog/ixrow33.v

build/char/.done: build/extracted/.done cells/ixrow33.json ixrowdecks/characterise.py ixrowdecks/spice.py
	rm -rf build/char
	$(PYTHON) -m ixrowdecks.characterise --cells cells/ixrow33.json --limits $(LIMITS) \
	    $(CORNERS:%=--corner %) --netlists build/extracted --lef build/lef/ixrow33.lef \
	    --out build/char --budget $(BUDGET)
	touch $@

build/lib/ixrow33_tt_3p30V_25C.lib: build/char/.done ixrowdecks/liberty.py
	$(PYTHON) -m ixrowdecks.liberty --cells cells/ixrow33.json --corner tt --process tt --vdd 3.3 --temp 25 \
	    --name ixrow33_tt_3p30V_25C --out $@ build/char/tt/*.json

build/lib/ixrow33_ss_3p00V_125C.lib: build/char/.done ixrowdecks/liberty.py
	$(PYTHON) -m ixrowdecks.liberty --cells cells/ixrow33.json --corner ss --process ss --vdd 3.0 --temp 125 \
	    --name ixrow33_ss_3p00V_125C --out $@ build/char/ss/*.json

build/verilog/ixrow33.v: build/lib/ixrow33_tt_3p30V_25C.lib ixrowdecks/verilog.py
	$(PYTHON) -m ixrowdecks.verilog --cells cells/ixrow33.json --slew $(SPECIFY_SLEW) --load $(SPECIFY_LOAD) \
	    --out $@ $<

update-views: views
	mkdir -p views/lef views/spice
	cp build/lef/ixrow33.lef views/lef/
	cp $(SPICE) views/spice/

update-models: characterise
	mkdir -p views/lib views/verilog
	cp $(LIBS) views/lib/
	cp build/verilog/ixrow33.v views/verilog/

signoff: cells views characterise
	signoff run $(CONFIG)

test: cells views characterise
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build/gds build/lef build/spice build/extracted build/char build/lib build/verilog build/signoff
