PYTHON ?= python3

.PHONY: all cells lef extract lib routed views study check test clean

all: cells lef lib

cells:
	$(PYTHON) -m followerclock.build cells

lef: cells
	$(PYTHON) -m followerclock.build lef

extract: cells
	signoff extract signoff/cml.toml

lib: extract
	$(PYTHON) -m followerclock.liberty build/lib

routed: cells
	flow/openroad/route every_cell

# the committed views are copies of the built ones
views: lef lib
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/

study:
	$(PYTHON) -m followerclock.study

test:
	$(PYTHON) -m pytest -q

check: all routed
	signoff run signoff/cml.toml

clean:
	rm -rf build
