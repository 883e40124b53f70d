CONFIG := signoff/piadac.toml
CORNERS := tt ss_cold ss_hot ff_hot
CORNER ?= tt
FS ?= 1G
BIN ?= 61
PYTHON ?= python3

# a corner name, or a process that stands for each of its corners
corners = $(or $(filter $(1),$(CORNERS)),$(filter $(1)_%,$(CORNERS)),$(error no corner or process named $(1); corners are $(CORNERS)))

hertz_1G := 1e9
hertz_2G := 2e9
fs_hertz = $(or $(hertz_$(FS)),$(error FS must be 1G or 2G))

.PHONY: all setup test budget static spectrum ramp glitch timing latch signoff clean layout extract datasheet

all: test

setup:
	$(PYTHON) -m pip install -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

budget:
	$(PYTHON) python/budget.py

static: layout
	@set -e; for corner in $(call corners,$(CORNER)); do \
	    echo "== static at $$corner"; \
	    signoff sim $(CONFIG) static --corner $$corner --samples 0; \
	done

# any bin and rate: the deck and its configuration are copied to build/make with the tone swapped
spectrum: layout
	@mkdir -p build/make
	sed -e '1s/.*/piadac spectrum, coherent tone at bin $(BIN) of 128, $(FS)S\/s/' \
	    -e 's/^\.param fs=.*/.param fs=$(fs_hertz) tone=$(BIN) clkon=1/' \
	    -e 's|^\.include tone\.inc|.include ../../benches/tone.inc|' benches/spectrum.sp > build/make/spectrum.sp
	sed -e 's|deck = "benches/spectrum.sp"|deck = "build/make/spectrum.sp"|' \
	    -e 's|post_spectrum.py --fs 1e9 --bin 61|post_spectrum.py --fs $(fs_hertz) --bin $(BIN)|' $(CONFIG) > build/make/piadac.toml
	@set -e; for corner in $(call corners,$(CORNER)); do \
	    echo "== spectrum at $$corner, $(FS)S/s, bin $(BIN)"; \
	    signoff sim build/make/piadac.toml spectrum --corner $$corner; \
	done

ramp glitch timing latch: layout
	@set -e; for corner in $(call corners,$(CORNER)); do \
	    echo "== $@ at $$corner"; \
	    signoff sim $(CONFIG) $@ --corner $$corner; \
	done

signoff: layout
	signoff run $(CONFIG)

clean:
	rm -rf build

# drawn array; every bench simulates its extracted netlist
layout:
	$(PYTHON) layout/array.py

extract: layout
	signoff run signoff/array.toml
	signoff extract signoff/array.toml piadac_array

# the datasheet quotes the last signoff runs; a fresh clone makes them first
build/signoff/piadac/report.json: | layout
	signoff run $(CONFIG)

build/signoff/array/report.json: | layout
	signoff run signoff/array.toml

datasheet: build/signoff/piadac/report.json build/signoff/array/report.json
	$(PYTHON) python/datasheet.py

# long spectra and mismatch yield on the model, from the parameters of the weights bench at tt
# (PARAMS=ideal for the ideal model, or a parameter file of its own)
TT_PARAMS := build/signoff/piadac.sim.weights/spec/weights/tt/model_params.txt
PARAMS ?= $(TT_PARAMS)
.PHONY: longspec
longspec: $(if $(filter ideal,$(PARAMS)),,$(PARAMS))
	$(PYTHON) python/longspec.py --plots doc $(if $(filter ideal,$(PARAMS)),,--params $(PARAMS))

$(TT_PARAMS): | layout
	signoff sim $(CONFIG) weights --corner tt

.PHONY: logic flow

# front end: its Icarus bench with the model, and the stock OpenROAD flow
logic:
	$(PYTHON) python/logic_bench.py

flow:
	$(PYTHON) python/flow_bench.py

# the real-number model from block runs at the corner: its tone against the transistors', or its weights alone
.PHONY: model weights
model weights: layout
	@set -e; for corner in $(call corners,$(CORNER)); do \
	    echo "== $@ at $$corner"; \
	    signoff sim $(CONFIG) $@ --corner $$corner; \
	done
