# ITSAL cell library

PYTHON ?= $(shell if [ -x .venv/bin/python ]; then echo .venv/bin/python; elif [ -n "$$PYTHON_EXE" ]; then echo $$PYTHON_EXE; else echo python3; fi)
CONFIG := signoff/itsal.toml
CELLS := $(notdir $(wildcard cells/*))
export PYTHONPATH := $(CURDIR)

.PHONY: all layouts lef views extract signoff unit test clean

all: layouts lef

layouts:
	$(PYTHON) -m itsal.build layouts

lef: layouts
	$(PYTHON) -m itsal.build lef

# Refresh the committed views from a fresh build
views: lef
	mkdir -p views/lef
	cp build/lef/*.lef views/lef/

extract: all
	signoff extract $(CONFIG)

signoff: extract
	signoff run $(CONFIG)

unit:
	$(PYTHON) -m pytest

test: unit signoff

clean:
	rm -rf build
