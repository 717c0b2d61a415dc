PYTHON ?= python3
CONFIG := signoff/edram.toml

.PHONY: all setup build stimulus tables test workload signoff clean

all: build

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest==8.3.4

build:
	$(PYTHON) benches/stimulus.py --check
	$(PYTHON) design/characterise.py --out build/tables
	diff -r design/tables build/tables

stimulus:
	$(PYTHON) benches/stimulus.py

tables:
	$(PYTHON) design/characterise.py --out design/tables

test: setup
	$(PYTHON) -m pytest -q tests

workload: setup
	signoff sim $(CONFIG) workload --corner tt

signoff: setup build
	signoff run $(CONFIG)

clean:
	rm -rf build
