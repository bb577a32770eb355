PYTHON ?= python3
KV ?= 3.0

.PHONY: all loop loop-behavioural ring ring-long ringmm biasnoise cp pfd div vcm cal cal-stepcheck blocks seeds logic crossings sizing loop-sizing plots test pytest signoff clean

all: loop

# BENCHES AT TT (SIGNOFF_CORNER=ss or ff for another corner)
loop:
	$(PYTHON) benches/loop.py

loop-behavioural:
	$(PYTHON) benches/loop.py --behavioural all

ring cp pfd div vcm cal blocks seeds logic:
	$(PYTHON) benches/$@.py

ring-long:
	$(PYTHON) benches/ring.py --long

ringmm:
	SIGNOFF_CORNER=ss $(PYTHON) benches/ringmm.py

biasnoise:
	$(PYTHON) benches/biasnoise.py

cal-stepcheck:
	$(PYTHON) benches/cal.py --step-check

# SHORTEST BENCHES AT THE CORNER CROSSINGS (results in doc/crossings.rst)
crossings:
	$(PYTHON) benches/crossings.py

# SIZING
sizing:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/invdelay.py

loop-sizing:
	$(PYTHON) sizing/loop.py $(KV)

# DATASHEET PLOTS (after make ring and make loop)
plots:
	$(PYTHON) benches/plots.py

# CI
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/enntau.toml

clean:
	rm -rf build spec
