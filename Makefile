# Makefile - channel tests, benches and sign-off
PYTHON  ?= /usr/bin/python3
VENV    := .venv
CONFIG  := signoff/channel.toml
BENCH   ?= record
CORNER  ?= tt

.PHONY: all venv pytest signoff test bench lock clean

all: test

$(VENV)/bin/python: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/bin/python

pytest: venv
	$(VENV)/bin/python -m pytest -q tests

# one bench at one corner while designing
bench: venv
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: venv
	signoff run $(CONFIG)

# the project's test command: measurements, then the whole sign-off
test: pytest
	@echo "---- signoff/pending ----"
	@cat signoff/pending
	signoff run $(CONFIG)

clean:
	rm -rf build spec
