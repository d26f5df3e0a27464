# catkin-sizer build

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
STAMP := $(VENV)/.installed
KITS := sg13g2
CONFIGS := $(wildcard signoff/catkin_*.toml signoff/csa_*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists layout test signoff clean

all: netlists layout

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

netlists: $(STAMP)
	for kit in $(KITS); do $(BIN)/catkin-sizer netlist --kit $$kit || exit 1; done

layout: $(STAMP)
	$(BIN)/catkin-sizer layout --kit sg13g2 --out build/gds

test: $(STAMP)
	$(BIN)/pytest tests

signoff: all
	status=0; for config in $(CONFIGS); do echo "signoff: $$config"; signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build
