VENV := .venv
INSTALLED := $(VENV)/installed.stamp

.PHONY: all netlist layout test clean

all: netlist layout

# PYTHON ENVIRONMENT
$(VENV)/bin/python:
	python3 -m venv $(VENV)

$(INSTALLED): pyproject.toml | $(VENV)/bin/python
	$(VENV)/bin/pip install -e '.[test]'
	touch $@

# DESIGN
netlist: $(INSTALLED)
	$(VENV)/bin/gurvtr netlist

layout: netlist
	@if [ -f mag/Makefile ]; then \
		$(MAKE) -C mag; \
	else \
		echo "layout: no layout generator exists (mag/Makefile is missing)"; \
		exit 1; \
	fi

# CHECKS
test: $(INSTALLED)
	$(VENV)/bin/python -m pytest -q tests

clean:
	rm -rf build
