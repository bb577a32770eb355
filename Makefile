PYTHON ?= python3
KV ?= 3.0

.PHONY: all loop loop-behavioural ring cp pfd div vcm cal logic sizing loop-sizing plots test pytest signoff clean

all: loop

# BENCHES AT TT
loop:
	$(PYTHON) benches/loop.py

loop-behavioural:
	$(PYTHON) benches/loop.py --behavioural all

ring cp pfd div vcm cal logic:
	$(PYTHON) benches/$@.py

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
