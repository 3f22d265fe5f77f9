# Culm build

PYTHON  ?= python3.11
VENV    := .venv
PY      := $(VENV)/bin/python
CULM    := PYTHONPATH=$(CURDIR) PDK=ihp-sg13g2 OMP_NUM_THREADS=1 $(PY) -m culm
CELLS   := sg13g2_dfrbp_1 sg13g2_dfrbp_2 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_slgcp_1 sg13g2_sdfbbp_1
CORNERS := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C typ_1p50V_25C slow_1p35V_125C fast_1p65V_m40C \
           sf_1p20V_25C fs_1p20V_25C
PROCESS_typ_1p20V_25C   := tt
PROCESS_typ_1p50V_25C   := tt
PROCESS_slow_1p08V_125C := ss
PROCESS_slow_1p35V_125C := ss
PROCESS_fast_1p32V_m40C := ff
PROCESS_fast_1p65V_m40C := ff
PROCESS_sf_1p20V_25C    := sf
PROCESS_fs_1p20V_25C    := fs
PROCESSES := $(sort $(foreach k,$(CORNERS),$(PROCESS_$(k))))
PADS    := sg13g2_IOPadIn sg13g2_IOPadOut4mA sg13g2_IOPadOut16mA sg13g2_IOPadOut30mA \
           sg13g2_IOPadTriOut4mA sg13g2_IOPadTriOut16mA sg13g2_IOPadTriOut30mA \
           sg13g2_IOPadInOut4mA sg13g2_IOPadInOut16mA sg13g2_IOPadInOut30mA
IO_CORNERS := typ_1p2V_3p3V_25C typ_1p5V_3p3V_25C slow_1p08V_3p0V_125C slow_1p35V_3p0V_125C \
              fast_1p32V_3p6V_m40C fast_1p65V_3p6V_m40C sf_1p2V_3p3V_25C fs_1p2V_3p3V_25C

REFS    := $(foreach c,$(CELLS),$(foreach p,$(PROCESSES),build/ref/$(c)/$(p).json))
# Start the longest reference sessions first, so that every core stays busy to the end.
LONGEST := $(filter build/ref/sg13g2_sdfbbp_1/%,$(REFS))
CAPS    := $(foreach c,$(CELLS),$(foreach p,$(PROCESSES),build/cap/$(c)/$(p).json))
TABLES  := $(foreach p,$(PROCESSES),build/devices/$(p).npz)
MERGED  := $(foreach k,$(CORNERS),build/lib/culm_$(k).lib)
PAD_REFS := $(foreach c,$(PADS),$(foreach p,$(PROCESSES),build/io/ref/$(c)/$(p).json))
PAD_CAPS := $(foreach c,$(PADS),$(foreach p,$(PROCESSES),build/io/cap/$(c)/$(p).json))
PAD_TABLES := $(foreach p,$(PROCESSES),build/io/devices/$(p).npz)
IO_LIBS := $(foreach k,$(IO_CORNERS),build/io/lib/culm_io_$(k).lib)
SOURCE  ?= surrogate
TESTS   ?=
BUDGET  ?=
BENCH   ?=
JOBS    ?= $(shell nproc)
DESIGN_CORNERS := typ_1p20V_25C slow_1p35V_125C
# the library synth/map.ys maps with; every written library holds the same cells and pins
MAP_LIB := build/lib/culm_typ_1p20V_25C.lib
# Leave out the pads' kit comparison, which like culm/qa writes nothing that make builds.
SRC     := $(wildcard culm/*.py) $(filter-out culm/pads/kit.py,$(wildcard culm/pads/*.py)) \
           $(wildcard cells/*.toml) $(wildcard cells/io/*.toml)

.PHONY: all venv lib io-lib test qa io-qa budget design bench pending-check report clean
# keep reference results, capacitance results and device tables, which make takes for intermediates
.SECONDARY:
all: $(LONGEST) $(MERGED) $(REFS) $(CAPS) $(IO_LIBS) $(PAD_REFS)
	@for f in $(MERGED) $(IO_LIBS); do echo "library: $$f"; done

venv: $(VENV)/.stamp
$(VENV)/.stamp: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e .
	touch $@

build/ref/%.json: decks/cell_states.sp qa/points.toml $(SRC) | $(VENV)/.stamp
	$(CULM) reference --cell $(word 1,$(subst /, ,$*)) --process $(word 2,$(subst /, ,$*)) --corners $(CORNERS)

build/cap/%.json: decks/pin_capacitance.sp $(SRC) | $(VENV)/.stamp
	$(CULM) capacitance --cell $(word 1,$(subst /, ,$*)) --process $(word 2,$(subst /, ,$*))

build/devices/%.npz: decks/device_sweeps.sp $(SRC) | $(VENV)/.stamp
	$(CULM) sweep --process $* --cells $(CELLS)

build/io/devices/%.npz: decks/pad_sweeps.sp decks/pad_stacks.sp $(SRC) | $(VENV)/.stamp
	$(CULM) pad-sweep --process $* --pads $(PADS)

build/io/ref/%.json: decks/pad_states.sp qa/points.toml qa/pad_points.toml $(SRC) | $(VENV)/.stamp
	$(CULM) pad-reference --pad $(word 1,$(subst /, ,$*)) --process $(word 2,$(subst /, ,$*)) --corners $(IO_CORNERS)

build/io/cap/%.json: decks/pad_capacitance.sp decks/pad_input_capacitance.sp $(SRC) | $(VENV)/.stamp
	$(CULM) pad-capacitance --pad $(word 1,$(subst /, ,$*)) --process $(word 2,$(subst /, ,$*))

# write every IO corner's library with every pad in one process
$(IO_LIBS) &: $(PAD_TABLES) $(PAD_CAPS) $(SRC) | $(VENV)/.stamp
	$(CULM) pad-write --corners $(IO_CORNERS) --pads $(PADS)

# Write every cell of a corner in one process, then merge. One process per cell would load the
# device tables and models anew each time, which costs more than the writing.
define corner_rules
$(foreach c,$(CELLS),build/lib/$(1)/$(c).lib) &: build/devices/$(PROCESS_$(1)).npz \
    $(foreach c,$(CELLS),build/cap/$(c)/$(PROCESS_$(1)).json) $(SRC) | $(VENV)/.stamp
	$(CULM) write --cell $(CELLS) --corner $(1) --source $(SOURCE)
build/lib/culm_$(1).lib: $(foreach c,$(CELLS),build/lib/$(1)/$(c).lib) signoff/pending
	$(CULM) merge --corner $(1) --cells $(CELLS)
endef
$(foreach k,$(CORNERS),$(eval $(call corner_rules,$(k))))

# write every cell at every corner in one process from the built results, then merge
lib: | $(VENV)/.stamp
	$(CULM) write --cell $(CELLS) --corner $(CORNERS) --source $(SOURCE)
	$(CULM) merge --corner $(CORNERS) --cells $(CELLS)

test: $(VENV)/.stamp
	PYTHONPATH=$(CURDIR) OMP_NUM_THREADS=1 $(PY) -m pytest -v $(TESTS)

qa: $(VENV)/.stamp
	$(CULM) qa --corners $(CORNERS) --cells $(CELLS)

# write every IO corner's library in one process from the built tables
io-lib: | $(VENV)/.stamp
	$(CULM) pad-write --corners $(IO_CORNERS) --pads $(PADS)

io-qa: $(VENV)/.stamp
	$(CULM) pad-qa --corners $(IO_CORNERS) --pads $(PADS)

budget: $(VENV)/.stamp
	$(CULM) budget $(CELLS) --pads $(PADS) $(BUDGET)

# map the shift register as it is and with its pins tied
# Yosys's abc can hang under a long TMPDIR, so set a short one.
build/design/shift_register.json: synth/map.ys designs/shift_register.v $(MAP_LIB)
	mkdir -p build/design
	TMPDIR=/tmp yosys -q -l build/design/shift_register.log -s synth/map.ys
build/design/shift_register_tied.json: synth/map_tied.ys designs/shift_register.v $(MAP_LIB)
	mkdir -p build/design
	TMPDIR=/tmp yosys -q -l build/design/shift_register_tied.log -s synth/map_tied.ys

# compare OpenSTA's leakage with ngspice's at each design corner

design: build/design/shift_register.json build/design/shift_register_tied.json \
        $(foreach k,$(DESIGN_CORNERS),build/lib/culm_$(k).lib) | $(VENV)/.stamp
	$(CULM) design --corners $(DESIGN_CORNERS) --jobs $(JOBS)

# time the surrogate against direct ngspice runs on one core
bench: $(VENV)/.stamp
	$(CULM) bench $(BENCH)

pending-check: $(VENV)/.stamp
	$(CULM) pending

report: $(VENV)/.stamp
	$(CULM) report --corners $(CORNERS) --cells $(CELLS) --out-dir reports

clean:
	rm -rf build
