PYTHON ?= python3
SOURCES := $(wildcard siacell/*.py siacell/templates/*.j2 benches/*.py benches/*.j2)
GENERATORS := $(addprefix siacell/,__main__.py tech.py magic.py spice.py primitives.py array.py dac9.py gallery.py) \
	$(wildcard siacell/templates/*.spice.j2)
ARRAYS := dac9_array array_p_small
CELLS := $(ARRAYS) row_p_small row_p_large row_n_small row_n_large

INSTALLED := build/.installed

all: $(foreach cell,$(CELLS),build/$(cell)/$(cell).gds) build/dac9/dac9.spice build/dac9/tran.sp build/dac9_logic/dac9_pointer.v build/dac9_logic/dac9_logic.spice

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

build/dac9_logic/dac9_pointer.v: rtl/dac9_pointer.v flow/synth.tcl | $(INSTALLED)
	TMPDIR=/tmp yosys -q -c flow/synth.tcl

build/dac9_logic/dac9_logic.spice: build/dac9_logic/dac9_pointer.v siacell/netlist.py siacell/spice.py | $(INSTALLED)
	$(PYTHON) -m siacell.netlist $< $@

logic: build/dac9_logic/dac9_pointer.v

build/dac9/dac9.spice: $(SOURCES) | $(INSTALLED)
	$(PYTHON) -c "from siacell import dac9; dac9.build_schematic('build/dac9')"

build/dac9/tran.sp: $(SOURCES) | $(INSTALLED)
	$(PYTHON) -m benches.tran deck $@

test: all
	signoff run signoff/dac9.toml
	$(PYTHON) -m siacell.extracted
	signoff run signoff/primitives.toml
	$(MAKE) checks
	$(PYTHON) -m pytest -q

checks: all
	$(foreach cell,$(CELLS),$(PYTHON) -m siacell.checks.guard_ring build/$(cell)/$(cell).gds build/$(cell)/$(cell).manifest.json &&) true
	$(foreach cell,$(ARRAYS),$(PYTHON) -m siacell.checks.centroid build/$(cell)/$(cell).manifest.json &&) true

characterise:
	$(PYTHON) -m siacell.characterise --samples 200

clean:
	rm -rf build

.PHONY: all install logic test checks characterise clean
