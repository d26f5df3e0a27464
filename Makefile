# catkin-sizer build

PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
STAMP := $(VENV)/.installed
KITS := sg13g2
CONFIGS := $(wildcard signoff/catkin_*.toml signoff/csa_*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists layout test signoff clean hand-sizing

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

# Operating point behind the comparator's hand sizing, at tt and at ss, 85 C, 1.08 V
hand-sizing:
	mkdir -p build/hand_sizing
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/hand_sizing/
	cp benches/integrating_stage.sp build/hand_sizing/tt.sp
	sed 's/mos_tt/mos_ss/; s/supply=1.2/supply=1.08/; s/^\.control/.temp 85\n.control/' benches/integrating_stage.sp > build/hand_sizing/ss_hot.sp
	cd build/hand_sizing && for corner in tt ss_hot; do echo "== $$corner"; PDK=ihp-sg13g2 ngspice -b $$corner.sp 2>&1 | grep -E '^[a-z_]+ = ' ; done
