# kosi-strobe build, tests and runs
SHELL := /bin/bash
JOBS ?= $(shell nproc)
CORNER ?= tt
SEED ?= 0

.PHONY: all deps model logic cases test lock signoff loop-halfstep loop-full line phase spur spur-check randomizer-rows lead-sweep crossings blocks review-cases phase-noise-plot clean

all: deps model logic cases

# packages that the build and the benches use, installed when missing
deps:
	tools/install-packages.sh

model: deps
	cmake -S model -B build/model -DCMAKE_BUILD_TYPE=Release > build-model.log 2>&1 || { cat build-model.log; exit 1; }
	cmake --build build/model -j $(JOBS)
	mkdir -p build/bin && cp build/model/pllchar build/bin/pllchar.new && mv -f build/bin/pllchar.new build/bin/pllchar
	cp build/model/pllcycles build/bin/pllcycles
	cp build/model/pllmodel build/bin/pllmodel
	cp build/model/pllmodel-logic build/bin/pllmodel-logic
	@rm -f build-model.log

logic: deps
	rtl/build.sh

cases: deps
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

# the settling run alone at half the bench's maximum step, to check its timing figures
loop-halfstep: all
	benches/run.sh loop $(CORNER) build/runs/loop-halfstep-$(CORNER) --settle-only --step 20

# the whole loop on transistors from the settling run's start (hours of CPU a corner)
loop-full: all
	benches/run.sh loop $(CORNER) build/runs/loop-full-$(CORNER) --full

# the randomizer's benches at one corner and seed (0: no mismatch), outside signoff
line phase spur: all
	benches/run.sh $@ $(CORNER) build/runs/$@-$(CORNER)-$(SEED) --seed $(SEED)

# A mismatch sample's composed Icp(fr) against a direct run of its first SPUR_CYCLES PRBS cycles,
# from the model bench's run of the same sample in SAMPLE_RUN (about 4 CPU s a simulated ns)
SAMPLE_RUN ?= build/runs/model-$(CORNER)-$(SEED)
SPUR_CYCLES ?= 24
spur-check: all
	benches/run.sh spur-check $(CORNER) build/runs/spur-check-$(CORNER)-$(SEED) --seed $(SEED) --sample $(SAMPLE_RUN) --cycles $(SPUR_CYCLES)

# the three randomizer benches at tt, ss and ff with seeds 1 to 3, as their rows are sampled
randomizer-rows: all
	benches/randomizer-rows.sh $(JOBS)

# The randomizer, PFD, pump and filter with the divider 0 to 500 ps ahead, every tap of both sets
# at each lead, at CORNER or at tt, ss and ff in turn (64 to 91 CPU minutes a corner). It fails
# when a pair pumps the wrong way or cannot be read: table in build/runs/lead-sweep/table.txt.
LEAD_SWEEP_CORNERS = $(if $(filter command line environment,$(origin CORNER)),$(CORNER),tt ss ff)
lead-sweep: all
	benches/phase/lead-sweep.sh build/runs/lead-sweep $(LEAD_SWEEP_CORNERS)

# the output phase noise by source of one mismatch sample of the model bench, as a PNG
PHASE_NOISE_RUN ?= build/signoff/pll/spec/model/tt_sample_1
phase-noise-plot:
	tools/plot-phase-noise.sh $(PHASE_NOISE_RUN)/phase_noise.txt doc/plots/phase-noise-tt.png

# the oscillator chain (VCO, coil, div32, clkbuf, spine) at the twelve crossings of tt, ss and ff
# with 1.71 and 1.89 V and -40 and 105 C: divider count and spine swing, table in build/runs/crossings
crossings: all
	benches/crossings/sweep.sh $(JOBS) build/runs/crossings

# every block bench at one corner, outside signoff
blocks:
	benches/blocks/run-all.sh $(CORNER)

# the design-review cases of the randomizer at one corner
review-cases: deps
	benches/blocks/run-review-cases.sh $(CORNER)

clean:
	rm -rf build
