# ----------------------------------------------------------------------------
# Makefile  tests, benches and sign-off of lectern_bandgap
# ----------------------------------------------------------------------------

CONFIG    := signoff/lectern_bandgap.toml
SCHEMATIC := signoff/lectern_bandgap_schematic.toml
CORE      := signoff/lbg_core.toml
CONFIGS   := $(CORE) $(CONFIG) $(SCHEMATIC)
CORNER    ?= tt
PYTHON    ?= python3
BENCHES   := dc noise psrr loop restart restart_mismatch offset_start mismatch lde placement model
SCHEMATIC_BENCHES := supply startup mismatch_schematic trim dip

.PHONY: all setup main test signoff plots lock pending clean layout extract core_alone crossings \
        $(BENCHES) $(SCHEMATIC_BENCHES)

all: test

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# VREF on the extracted core and start-up on the schematic, at typical
main: dc startup

test:
	$(PYTHON) -m pytest -q

# every configuration, each to its verdict, then the worst exit status
signoff: extract flow
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# drawn core, then its extraction with the fingers' sa and sb
layout:
	$(PYTHON) layout/lbg_core.py

extract: layout
	signoff extract layout/extract.toml lbg_core
	$(PYTHON) layout/annotate.py

# datasheet curves and the layout picture, from the last sign-off run
plots:
	$(PYTHON) layout/render.py
	$(PYTHON) doc/plots.py

# datasheet and README figures, from the last sign-off run
.PHONY: figures
figures:
	$(PYTHON) doc/figures.py

# one bench at one corner, for example: make noise CORNER=slow_cold
$(BENCHES): extract
	signoff sim $(CONFIG) $@ --corner $(CORNER)

$(SCHEMATIC_BENCHES):
	signoff sim $(SCHEMATIC) $@ --corner $(CORNER)

core_alone: extract
	signoff sim $(CORE) $@ --corner $(CORNER)

# shortest benches at the crossings of the ranges, outside CI
crossings: extract
	$(PYTHON) bench/crossings.py

# trim decoder through the stock flow, then its SPICE from the routed netlist
# into build/flow, which sign-off compares with the committed circuit file
.PHONY: flow trim_netlist logic
FLOW_NETLIST := build/flow/results/sky130hd/lbg_trim_decoder/base/6_final.v

flow:
	$(PYTHON) flow/run.py build/flow
	$(PYTHON) circuit/lbg_trim.py $(FLOW_NETLIST) --output build/flow/lbg_trim.spice

# renew the committed decoder after a change of the RTL or the flow
trim_netlist: flow
	$(PYTHON) circuit/lbg_trim.py $(FLOW_NETLIST) --output circuit/lbg_trim.spice

logic:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# refresh the project's copy of the locked limits
lock:
	rsync -rl --exclude pending ../shared/lock/ .

pending:
	@cat signoff/pending

clean:
	rm -rf build
