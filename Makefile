CONFIGS := signoff/primitives.toml signoff/squarer.toml
VENV := .venv
PYTHON := $(VENV)/bin/python
READY := $(VENV)/.ready
TEST_REQUIREMENTS := pytest>=8,<10
IMPORTED := klayout.db numpy

.PHONY: all layout check-layout netlists signoff configs test venv clean balanced-study rails-study mismatch-study \
        reference-study bias-study

all: signoff

# VIRTUAL ENVIRONMENT
# The venv sees the site packages of $(PYTHON_EXE), because klayout and numpy come from there.
# The stamp is written last, so a venv left half made by a failed call is made again.
venv: $(READY)

$(READY): pyproject.toml Makefile
	@test -n "$(PYTHON_EXE)" || { echo "make: PYTHON_EXE is not set; it must name a Python 3.11 that carries klayout and numpy" >&2; exit 1; }
	@path=$$(command -v "$(PYTHON_EXE)") && test -f "$$path" && test -x "$$path" || { echo "make: PYTHON_EXE=$(PYTHON_EXE) is not an executable file" >&2; exit 1; }
	@rm -rf $(VENV)
	@echo "make: setting up $(VENV) on $(PYTHON_EXE)"
	@"$(PYTHON_EXE)" -m venv --system-site-packages $(VENV) || { rm -rf $(VENV); echo "make: $(PYTHON_EXE) could not make a virtual environment in $(VENV) (its venv or ensurepip module failed)" >&2; exit 1; }
	@for module in $(IMPORTED); do \
	    $(PYTHON) -c "import $$module" 2>/dev/null || { rm -rf $(VENV); echo "make: $(PYTHON_EXE) cannot import $$module" >&2; exit 1; }; \
	done
	@$(PYTHON) -m pip install --quiet --disable-pip-version-check "$(TEST_REQUIREMENTS)" || { rm -rf $(VENV); echo "make: pip could not install $(TEST_REQUIREMENTS) into $(VENV)" >&2; exit 1; }
	@touch $@

# NETLISTS, LAYOUT AND SIGNOFF
# The hand sizing writes the study netlist and the tables of doc/hand_analysis.md from the committed
# device fit. The fit and the study run ngspice and are called by hand (doc/hand_analysis.md).
# The core and pair schematics and the pair symbol are written from the same sizing, and xschem
# netlists both schematics into build/xschem.
netlists: $(READY)
	$(PYTHON) -m outrig.hand.sizing --write
	$(PYTHON) -m outrig.xschem --write --netlist build/xschem

layout: $(READY)
	$(PYTHON) -m outrig.magic.build --out build/mag

# The guard-ring and placement checks read the GDS that Magic writes from the layout.
check-layout: layout
	$(PYTHON) -m outrig.magic.gds --mag build/mag --out build/gds
	$(PYTHON) -m outrig.checks --gds build/gds

signoff: netlists layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

configs:
	@echo $(CONFIGS)

# STUDIES
# The balanced-pair study runs one ngspice process a core and rewrites its tables in doc/balanced_study.md.
balanced-study: netlists
	$(PYTHON) -m outrig.study.pair --write

# signoff sim on the pair with VCM held at each rail, as with the servo open (tests/cases/sense_rule).
rails-study: netlists
	$(PYTHON) -m outrig.study.rails --write

# The mismatch study runs signoff's 40 seeds on the pair at each column count and on one core, the VM
# followers, the M4 faults and the inputs of the wake-up budget, after the rail study.
mismatch-study: rails-study
	$(PYTHON) -m outrig.study.mismatch --write

# The reference study runs its operating points, temperature sweeps and start-up cases one ngspice process
# a core, with the start-up device removed by tests/faults/startup_removed_ref.patch on a copy.
reference-study: netlists
	$(PYTHON) -m outrig.study.reference --write

# The bias study runs its decks on the top one ngspice process a core, some on copies of the top with the
# servo's input cut from VCM or its loops broken (build/study/bias/cells), and rewrites the tables of doc/bias.md.
bias-study: netlists
	$(PYTHON) -m outrig.study.bias --write

# UNIT TESTS
test: $(READY)
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
