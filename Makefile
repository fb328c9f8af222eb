PYTHON ?= python3
SOURCES := $(wildcard siacell/*.py siacell/templates/*.j2 benches/*.py benches/*.j2)
GENERATORS := $(addprefix siacell/,__main__.py tech.py magic.py spice.py primitives.py array.py dac9.py gallery.py \
	logic_cell.py dac9_cells.py bias.py top.py) \
	$(wildcard siacell/templates/*.spice.j2)
ARRAYS := dac9_array array_p_small
BLOCK_CELLS := dac9_bias dac9_cell dac9_clock
CELLS := $(ARRAYS) $(BLOCK_CELLS) row_p_small row_p_large row_n_small row_n_large

# the fixed parameter sets of signoff/drawn_cells.toml
DRAWN_CASES := tests/cases/drawn/cells.toml
DRAWN := $(shell $(PYTHON) -c 'import tomllib; cases = tomllib.load(open("$(DRAWN_CASES)", "rb")); \
	print(*(case["name"] for kind in ("row", "array") for case in cases.get(kind, [])))')
ifeq ($(DRAWN),)
$(error no cells read from $(DRAWN_CASES))
endif
DRAWN_ARRAYS := $(filter drawn_array_%,$(DRAWN))

# logic cells of tests/cases/logic, judged with the drawn cells
LOGIC_CASES := tests/cases/logic/cells.toml
LOGIC := $(shell $(PYTHON) -c 'import tomllib; cases = tomllib.load(open("$(LOGIC_CASES)", "rb")); \
	print(*(case["name"] for case in cases.get("logic", [])))')
ifeq ($(LOGIC),)
$(error no cells read from $(LOGIC_CASES))
endif

INSTALLED := build/.installed

BENCH_DECKS := $(addprefix build/dac9/,tran_register.sp margins.sp probe.sp pointer.sp flip_flop.sp timing.sp leakage.sp) build/dac9_cell/cell.sp build/dac9_cell/reset.sp

all: $(foreach cell,$(CELLS) $(DRAWN) $(LOGIC),build/$(cell)/$(cell).gds) build/dac9/dac9.gds build/dac9/dac9.spice build/dac9/tran.sp build/dac9_logic/dac9_pointer.v build/dac9_logic/dac9_logic.spice build/dac9_logic/dac9_logic.gds $(BENCH_DECKS) build/drawn/drive.sp

# the packages that pyproject.toml names; siacell itself runs from this folder, so a
# copy of the project never repoints an installed siacell at itself
install: $(INSTALLED)

$(INSTALLED): pyproject.toml
	mkdir -p build
	$(PYTHON) -c 'import tomllib; project = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
		print(*project["dependencies"], *sum(project["optional-dependencies"].values(), []), sep="\n")' > build/requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r build/requirements.txt
	touch $@

define cell_rule
build/$(1)/$(1).gds: $(GENERATORS) | $(INSTALLED)
	$(PYTHON) -m siacell $(1)
endef
$(foreach cell,$(CELLS),$(eval $(call cell_rule,$(cell))))

define case_rule
build/$(1)/$(1).gds: $(GENERATORS) $(DRAWN_CASES) | $(INSTALLED)
	$(PYTHON) -m siacell $(1) --cases $(DRAWN_CASES)
endef
$(foreach cell,$(DRAWN),$(eval $(call case_rule,$(cell))))

define logic_rule
build/$(1)/$(1).gds: $(GENERATORS) $(LOGIC_CASES) | $(INSTALLED)
	$(PYTHON) -m siacell $(1) --cases $(LOGIC_CASES)
endef
$(foreach cell,$(LOGIC),$(eval $(call logic_rule,$(cell))))

build/dac9_logic/dac9_pointer.v: rtl/dac9_pointer.v flow/synth.tcl | $(INSTALLED)
	TMPDIR=/tmp yosys -q -c flow/synth.tcl

build/dac9_logic/dac9_logic.spice: build/dac9_logic/dac9_pointer.v siacell/netlist.py siacell/spice.py | $(INSTALLED)
	$(PYTHON) -m siacell.netlist $< $@

build/dac9_logic/dac9_logic.gds build/dac9_logic/dac9_logic.manifest.json &: build/dac9_logic/dac9_pointer.v build/dac9_logic/dac9_logic.spice flow/pointer.tcl flow/pointer_gds.py | $(INSTALLED)
	mkdir -p build/dac9_logic/flow
	openroad -exit -no_init -threads 2 -log build/dac9_logic/flow/pointer.log flow/pointer.tcl > /dev/null
	PYTHONPATH=$(CURDIR) $(PYTHON) flow/pointer_gds.py build/dac9_logic/flow/dac9_pointer.def build/dac9_logic/dac9_logic.spice \
		build/dac9_logic/dac9_logic.gds build/dac9_logic/dac9_logic.manifest.json

logic: build/dac9_logic/dac9_pointer.v

# the top level places the subcells' views as built
build/dac9/dac9.gds: $(GENERATORS) $(foreach cell,dac9_array $(BLOCK_CELLS),build/$(cell)/$(cell).gds) \
		build/dac9_logic/dac9_logic.gds | $(INSTALLED)
	$(PYTHON) -m siacell dac9

build/dac9/dac9.spice: $(SOURCES) | $(INSTALLED)
	$(PYTHON) -c "from siacell import dac9; dac9.build_schematic('build/dac9')"

build/dac9/tran.sp: $(SOURCES) | $(INSTALLED)
	$(PYTHON) -m benches.tran deck $@

build/dac9/tran_register.sp build/dac9/margins.sp build/dac9/flip_flop.sp build/dac9/timing.sp: build/dac9/%.sp: $(SOURCES) | $(INSTALLED)
	$(PYTHON) -m benches.$* deck $@

build/dac9/probe.sp build/dac9/pointer.sp: build/dac9/%.sp: $(SOURCES) build/dac9_logic/dac9_logic.spice | $(INSTALLED)
	$(PYTHON) -m benches.$* deck $@

build/dac9/leakage.sp: $(SOURCES) build/dac9/dac9.spice | $(INSTALLED)
	$(PYTHON) -m benches.leakage deck $@

build/dac9_cell/cell.sp build/dac9_cell/reset.sp: build/dac9_cell/%.sp: $(SOURCES) | $(INSTALLED)
	$(PYTHON) -m benches.$* deck $@

build/drawn/drive.sp: $(SOURCES) $(DRAWN_CASES) | $(INSTALLED)
	$(PYTHON) -m benches.drive deck $@

test: all
	signoff run signoff/dac9.toml
	$(PYTHON) -m siacell.extracted
	signoff run signoff/primitives.toml
	signoff run signoff/drawn_cells.toml
	$(MAKE) checks
	$(PYTHON) -m pytest -q

checks: all
	$(foreach cell,$(CELLS) $(DRAWN) $(LOGIC),$(PYTHON) -m siacell.checks.guard_ring build/$(cell)/$(cell).gds build/$(cell)/$(cell).manifest.json &&) true
	$(foreach cell,$(ARRAYS) $(DRAWN_ARRAYS),$(PYTHON) -m siacell.checks.centroid build/$(cell)/$(cell).manifest.json &&) true

UNIT_SIZES := 10x5x4 12x6x4 8x4x4 12x6x1
UNIT_JOBS ?= 3

build/unit_sizing/unit_char_%.sp: benches/unit_char.py benches/unit_char.sp.j2 | $(INSTALLED)
	$(PYTHON) -m benches.unit_char deck $* $@

build/unit_sizing/unit_cell_%.spice: benches/unit_char.py benches/unit_char_cell.sp.j2 | $(INSTALLED)
	$(PYTHON) -m benches.unit_char cell $* $@

characterise: $(foreach size,$(UNIT_SIZES),build/unit_sizing/unit_char_$(size).sp build/unit_sizing/unit_cell_$(size).spice)
	$(foreach size,$(UNIT_SIZES),signoff sim signoff/unit_sizing.toml unit_char -D size=$(size) \
		--out build/unit_sizing/$(size) -j $(UNIT_JOBS) &&) true
	signoff sim signoff/unit_sizing.toml unit_bins --out build/unit_sizing/bins -j $(UNIT_JOBS)
	$(PYTHON) -m benches.unit_char_summary build/unit_sizing

clean:
	rm -rf build

.PHONY: all install logic test checks characterise clean
