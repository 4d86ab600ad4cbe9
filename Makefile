# -----------------------------------------------------------------------------
# Makefile            Benches, tests and sign-off of the ALDEP read path
# -----------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/aldep.toml
CORNER  ?= tt

export PYTHONPATH := $(CURDIR)/model:$(PYTHONPATH)

.PHONY: all test unit signoff lane bench figures clean

all: test

# every test: unit tests, then the whole sign-off run
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^ *$$'
	$(SIGNOFF) run $(CONFIG)

# typical lane on transistors, printed
lane:
	$(SIGNOFF) sim $(CONFIG) lane --corner tt

# one bench at one corner, e.g. make bench BENCH=driver CORNER=ss
bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
