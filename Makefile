PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,$(PYTHON_EXE))
CONFIGS := signoff/primitives.toml signoff/squarer.toml

.PHONY: all layout signoff configs test clean

all: signoff

layout:
	$(PYTHON) -m outrig.magic.build --out build/mag

signoff: layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

configs:
	@echo $(CONFIGS)

test:
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
