# KOWTR build, benches and tests

CONFIG  ?= signoff/kowtr.toml
CORNER  ?= tt
PYTHON  ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
LAYOUTS := kowtr_fbmirror kowtr_squarer
BENCHES := model rms16 rms16_5u flat ripple4 ripple4_1m settle settle24 startup step sqstep testmode supply crest3
BLOCKS  := $(basename $(notdir $(wildcard benches/blocks/*.sp)))
SEED    ?= 0

.PHONY: all layout layout-png pydeps test signoff pending seq-image seq-bench seq-figures seq-synth seq-flow model-bench model-ratios model-records datasheet $(BENCHES) $(BLOCKS) clean

all: seq-image layout

# LAYOUT
# The drawing scripts need a Python with the klayout module (PYTHON_EXE on this machine).
build/layout/%.gds: layout/%.py layout/sky130_draw.py
	@test -n "$(KLAYOUT_PYTHON)" || { echo "no Python with the klayout module: set KLAYOUT_PYTHON" >&2; exit 1; }
	mkdir -p build/layout
	cd layout && $(KLAYOUT_PYTHON) $*.py ../$@

layout: $(LAYOUTS:%=build/layout/%.gds)

layout-png: layout
	for cell in $(LAYOUTS); do $(KLAYOUT_PYTHON) layout/render.py build/layout/$$cell.gds doc/plots/$$cell.png; done

# LOGIC
build/seq/kowtr_seq.vvp: rtl/kowtr_seq.sv
	mkdir -p build/seq
	iverilog -g2012 -o $@ $<

seq-image: build/seq/kowtr_seq.vvp

build/seq/tb_kowtr_seq.vvp: rtl/kowtr_seq.sv rtl/tb_kowtr_seq.sv model/kowtr_model.sv model/kowtr_model_fit_tt.svh
	mkdir -p build/seq
	iverilog -g2012 -Wall -DKOWTR_MODEL_FIT -I model -o $@ rtl/kowtr_seq.sv model/kowtr_model.sv rtl/tb_kowtr_seq.sv

seq-bench: build/seq/tb_kowtr_seq.vvp
	vvp -n $<

# Figures only, for sign-off. The testbench ends in $$fatal when a check fails,
# which would read as a crash, so its exit code is dropped here and the printed
# counts carry the verdict. A run that prints nothing still fails sign-off.
seq-figures: build/seq/tb_kowtr_seq.vvp
	-@vvp -n $< | grep -E '^(failures|unknown_outputs) = '

seq-synth:
	yosys -q -p 'read_slang rtl/kowtr_seq.sv; synth -top kowtr_seq; stat'

# Routed by the stock flow into build/flow, with its DRC, antenna and slack figures
seq-flow:
	$(PYTHON) tools/flowfig.py

# MODEL
# Block runs, parameter fit, the model in Icarus and the converter on one input, at the
# corner that signoff gives (see tools/modelbench.py); run it with 'make model'.
model-bench:
	@$(PYTHON) tools/modelbench.py

# The mirror ratios alone, from the block runs of the model bench (bench gratio)
model-ratios:
	@$(PYTHON) tools/modelbench.py --ratios

# Error sweeps of the model fitted at tt, outside CI, into doc/records and doc/plots
model-records:
	@$(PYTHON) -c 'import matplotlib' 2> /dev/null || $(PYTHON) -m pip install -q matplotlib
	$(PYTHON) tools/records.py

# DATASHEET
# Results table and plots from the finished sign-off run in build/signoff. RUN names
# that run in the captions, for example RUN="sign-off run of commit abc1234".
datasheet:
	@test -n "$(RUN)" || { echo "set RUN to the run that made build/signoff" >&2; exit 1; }
	@$(PYTHON) -c 'import matplotlib' 2> /dev/null || $(PYTHON) -m pip install -q matplotlib
	$(PYTHON) tools/rowtable.py signoff/kowtr.toml signoff/kowtr_squarer.toml signoff/kowtr_fbmirror.toml \
	  --label "$(RUN)" --out doc/results.rst
	$(PYTHON) tools/plots.py --label "$(RUN)"

# PYTHON PACKAGES
# Installed only when missing, so a fresh machine needs nothing beyond the README.
pydeps:
	@$(PYTHON) -c 'import numpy, pytest' 2> /dev/null || $(PYTHON) -m pip install -q numpy pytest

# TESTS
test: pydeps seq-bench
	HOME=$${HOME:-/tmp} PYTHONDONTWRITEBYTECODE=1 $(PYTHON) -m pytest -p no:cacheprovider -q tests

# SIGN-OFF
signoff: seq-image layout
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@cat signoff/pending

# ONE BENCH AT ONE CORNER
$(BENCHES): pydeps seq-image layout
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# BLOCK BENCHES, one leaf at one corner, outside CI (SEED=n draws mismatch sample n)
$(BLOCKS):
	@mkdir -p build/blocks/$@/$(CORNER)_$(SEED)
	@$(PYTHON) tools/corner.py $(CORNER) $(SEED) > build/blocks/$@/$(CORNER)_$(SEED)/corner.inc
	@printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' > build/blocks/$@/$(CORNER)_$(SEED)/.spiceinit
	@cd build/blocks/$@/$(CORNER)_$(SEED) && CORNER_INC=$$PWD/corner.inc ROOT=$(CURDIR) \
	  ngspice -b $(CURDIR)/benches/blocks/$@.sp > run.log 2>&1; status=$$?; \
	  grep -E '^[a-z0-9_]+ = ' run.log; \
	  if [ $$status -ne 0 ] || grep -qiE '^(error|fatal)|simulation interrupted|timestep too small' run.log; then \
	    echo "$@ at $(CORNER): ngspice failed, see build/blocks/$@/$(CORNER)_$(SEED)/run.log" >&2; exit 1; fi

clean:
	rm -rf build
