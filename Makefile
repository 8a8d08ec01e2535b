PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all deps test check clean

all: deps
	signoff sim signoff/biesd2.toml dc --corner tt

deps:
	@$(PYTHON) -c 'import numpy, pytest' 2>/dev/null || $(PYTHON) -m pip install --no-cache-dir -q numpy pytest

test: deps
	$(PYTHON) -m pytest -q tests

check: test
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
