PYTHON ?= python3
VENV ?= .venv
PY := $(VENV)/bin/python
LUABIAS := $(PY) -m luabias
SPEC ?= spec/bias_dac.toml
SOURCES := $(wildcard luabias/*.py luabias/*/*.py templates/*)

.PHONY: all install test signoff clean

all: build/gds/cdac.gds build/gds/ota.gds build/gds/bias.gds build/gds/demux8.gds build/gds/clockgen.gds \
	build/gds/integrator.gds

install: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e '.[test]'
	touch $@

build/sizes.json: $(SPEC) signoff/integrator.limits.toml $(SOURCES) | install
	$(LUABIAS) size $(SPEC)

build/gds/cdac.gds: build/sizes.json $(SOURCES) | install
	$(LUABIAS) layout cdac

build/gds/ota.gds build/gds/bias.gds build/gds/demux8.gds build/gds/clockgen.gds: build/gds/%.gds: build/sizes.json $(SOURCES) | install
	$(LUABIAS) layout $*

# the integrator places the cdac, ota and bias cells whole
build/gds/integrator.gds: build/sizes.json build/gds/cdac.gds build/gds/ota.gds build/gds/bias.gds $(SOURCES) | install
	$(LUABIAS) layout integrator

test: all
	$(PY) -m pytest -q -rx

signoff: all
	PATH=$(abspath $(VENV))/bin:$$PATH signoff run signoff/integrator.toml
	PATH=$(abspath $(VENV))/bin:$$PATH signoff run signoff/demux8.toml

clean:
	rm -rf build
