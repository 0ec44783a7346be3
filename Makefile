# ----------------------------------------------------------------------------
# Makefile  tests, benches and sign-off of lectern_bandgap
# ----------------------------------------------------------------------------

CONFIG  := signoff/lectern_bandgap.toml
CORNER  ?= tt
PYTHON  ?= python3
BENCHES := dc supply noise psrr loop startup restart restart_mismatch offset_start mismatch mismatch_schematic trim \
           lde placement

.PHONY: all setup main test signoff plots lock pending clean layout extract $(BENCHES)

all: test

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# VREF and start-up at typical
main: dc startup

test:
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)

# drawn core, then its extraction with the fingers' sa and sb
layout:
	$(PYTHON) layout/lbg_core.py

extract: layout
	signoff extract signoff/lbg_core.toml lbg_core
	$(PYTHON) layout/annotate.py

# datasheet curves, from the files of the last sign-off run
plots:
	$(PYTHON) doc/plots.py

# one bench at one corner, for example: make noise CORNER=slow_cold
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# refresh the project's copy of the locked limits
lock:
	rsync -rl --exclude pending ../shared/lock/ .

pending:
	@cat signoff/pending

clean:
	rm -rf build
