# kosi-strobe build, tests and runs
SHELL := /bin/bash
JOBS ?= $(shell nproc)
CORNER ?= tt

.PHONY: all model logic cases test lock signoff blocks loop-full review-cases clean

all: model logic cases

model:
	cmake -S model -B build/model -DCMAKE_BUILD_TYPE=Release > build-model.log 2>&1 || { cat build-model.log; exit 1; }
	cmake --build build/model -j $(JOBS)
	mkdir -p build/bin && cp build/model/pllchar build/bin/pllchar
	@rm -f build-model.log

logic:
	rtl/build.sh

cases:
	tests/cases/raw/make.sh

# measurement and model tests, then the logic's own testbenches
test: all
	cd build/model && ctest --output-on-failure
	tb/run.sh

# main job: the loop at the typical corner, as signoff runs it
lock: all
	signoff sim signoff/pll.toml loop --corner $(CORNER)

signoff: all
	signoff run signoff/pll.toml -j $(JOBS)

# every block bench at one corner, outside signoff
blocks:
	benches/blocks/run-all.sh $(CORNER)

# the design-review cases of the randomizer at one corner
review-cases:
	benches/blocks/run-review-cases.sh $(CORNER)

clean:
	rm -rf build
