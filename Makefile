SHELL := bash
PYTHON ?= python3
KLAYOUT ?= klayout
SIGNOFF ?= signoff

ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif
export PDK := ihp-sg13g2
KIT := $(PDK_ROOT)/$(PDK)

CELLS := $(patsubst layout/%.py,%,$(wildcard layout/ts_*.py))
BLOCKS := ff_mixer
GDS := $(CELLS:%=build/gds/%.gds) $(BLOCKS:%=build/gds/%.gds)
SOURCES := $(wildcard bout/*.py bout/*/*.py)

# bash's time counts the CPU of every process that signoff waits for
export TIMEFORMAT := signoff CPU time: %U s user, %S s system, %R s wall

.PHONY: all layouts extract signoff signoff-primitives signoff-mixer test test-jobs test-chain pytest check-centroid check-rings check-paths check-symmetry clean study-quad-im3 study-quad-polarity picture tone-one-level
.DELETE_ON_ERROR:

all: signoff

layouts: $(GDS)

# the kit's PCell library writes its preprocessed modules under fixed names in TMPDIR and deletes
# them, so two drawings started together can lose each other's file: each run gets its own TMPDIR
build/gds/%.gds: layout/%.py $(SOURCES)
	@mkdir -p $(@D)
	scratch=$$(mktemp -d) && KLAYOUT_PATH=$(KIT)/libs.tech/klayout TMPDIR=$$scratch $(KLAYOUT) -zz -r $<; \
		status=$$?; rm -rf $$scratch; exit $$status

# the kit's init file is copied beside the decks at run time, never committed
benches/.spiceinit: $(KIT)/libs.tech/ngspice/.spiceinit bout/spice.py
	$(PYTHON) -m bout.spice spiceinit $@

# the ring and wire structures hold one device and the routes no matched devices, so nothing to match
UNMATCHED := ts_guard_ring_w0p6 ts_guard_ring_w1p2 ts_wire_m1_l100 ts_wire_m3_l300 ts_shielded_route_m3_l50 \
	ts_shielded_route_m3_l200_bend ts_bare_route_m3_l50
check-centroid: layouts
	$(PYTHON) -m bout.checks.centroid $(filter-out $(UNMATCHED:%=build/gds/%.gds),$(GDS))

check-rings: layouts
	$(PYTHON) -m bout.checks.rings $(GDS)

# the own R/C extraction, which signoff signs off on through the extracted key
EXTRACTED := $(CELLS:%=build/extract/%.spice)
extract: $(EXTRACTED)

build/extract/%.spice: build/gds/%.gds xschem/%.sch $(SOURCES)
	$(PYTHON) -m bout.extract.rc $< --out $(@D)

# the mixer's network reduced to its ports, which its paths check reads and which a sign-off on the own
# netlist would simulate
build/extract/ff_mixer.spice: build/gds/ff_mixer.gds xschem/ff_mixer.sch $(SOURCES)
	$(PYTHON) -m bout.extract.rc $< --out $(@D) --reduce

# the cells whose intent names paths
PATH_CELLS := ts_hbt_quad_nx1 ts_hbt_quad_nx4 ts_degenerated_pair_re100 ts_degenerated_pair_re200 \
	ts_wire_m1_l100 ts_wire_m3_l300 ff_mixer
check-paths: $(PATH_CELLS:%=build/extract/%.spice)
	$(PYTHON) -m bout.checks.paths $(PATH_CELLS:%=build/gds/%.gds)

# signoff's extraction of the mixer, matched against the built schematic; it logs under
# build/signoff/mixer.extract.ff_mixer, not in the folder of signoff run
build/extracted/ff_mixer.spice: build/gds/ff_mixer.gds build/netlists/ff_mixer.spice
	$(SIGNOFF) extract signoff/mixer.toml ff_mixer

check-symmetry: build/extracted/ff_mixer.spice
	$(PYTHON) -m bout.checks.symmetry $< build/gds/ff_mixer.json

signoff: signoff-primitives signoff-mixer

signoff-primitives: layouts extract built-netlists benches/.spiceinit
	@echo "== signoff run signoff/primitives.toml"
	time $(SIGNOFF) run signoff/primitives.toml

signoff-mixer: build/gds/ff_mixer.gds built-netlists benches/.spiceinit
	@echo "== signoff run signoff/mixer.toml"
	time $(SIGNOFF) run signoff/mixer.toml

pytest: layouts
	$(PYTHON) -m pytest -q tests

# two jobs: the mixer's signoff run, the longest, starts once its layout is drawn, beside the chain
# of drawing, pytest, the own checks and the primitives' signoff run, which keep their order
test:
	$(MAKE) --jobs=2 --output-sync=target test-jobs

test-jobs: signoff-mixer test-chain

test-chain: pytest check-centroid check-rings check-paths check-rules check-symmetry
	$(MAKE) signoff-primitives

clean:
	rm -rf build benches/.spiceinit

# a fault's build runs this in its copy, so that the tone bench takes the lower level alone there
TONE_LEVELS ?= build/bench/tone_levels
tone-one-level:
	@mkdir -p $(dir $(TONE_LEVELS))
	echo low > $(TONE_LEVELS)

# the committed picture of the mixer's layout, redrawn after the layout changes
picture: doc/ff_mixer.png
doc/ff_mixer.png: build/gds/ff_mixer.gds doc/layout_png.py
	KLAYOUT_PATH=$(KIT)/libs.tech/klayout $(KLAYOUT) -zz -r doc/layout_png.py -rd gds=$< -rd png=$@

include mk/netlists.mk

RULES_GDS = $(GDS)
include mk/rules.mk
check-rules: layouts

study-quad-im3: built-netlists
	$(PYTHON) studies/quad_im3_sign.py --jobs $(or $(JOBS),2)

POLARITY_STAGES = map flip flipmap refine first_cut tune tune2 tune3 tune4 spread corners chosen_corners cuts sensitivity \
	faults mc hold model_faults budget headroom

study-quad-polarity:
	for stage in $(POLARITY_STAGES); do $(PYTHON) studies/quad_polarity.py $$stage --jobs $(or $(JOBS),2) || exit 1; done
	$(PYTHON) studies/quad_polarity.py report
