PYTHON ?= python3
VENV := .venv
VPY := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all venv build test signoff clean

all: signoff

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --upgrade pip
	$(VPY) -m pip install --quiet -e '.[test]'
	touch $@

venv: $(VENV)/.installed

build: venv
	$(VPY) -m smidgen.build --out build

test: build
	$(VPY) -m pytest -q

signoff: build
	signoff run signoff/smidgen.toml

clean:
	rm -rf build
