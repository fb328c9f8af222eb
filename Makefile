PYTHON ?= python3
SOURCES := $(wildcard siacell/*.py siacell/templates/*.j2)

all: build/dac9_array/dac9_array.gds

build/dac9_array/dac9_array.gds: $(SOURCES)
	$(PYTHON) -m siacell dac9_array

test: all
	signoff run signoff/dac9.toml
	$(PYTHON) -m pytest -q

clean:
	rm -rf build

.PHONY: all test clean
