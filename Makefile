# KOWTR build, benches and tests

CONFIG  ?= signoff/kowtr.toml
CORNER  ?= tt
PYTHON  ?= python3
BENCHES := rms16 rms16_5u flat ripple4 ripple4_1m settle startup step sqstep testmode supply crest3
RUNS    := law pinz sqpole

.PHONY: all test signoff pending seq-image seq-bench seq-figures seq-synth $(BENCHES) $(RUNS) clean

all: seq-image

# LOGIC
build/seq/kowtr_seq.vvp: rtl/kowtr_seq.sv
	mkdir -p build/seq
	iverilog -g2012 -o $@ $<

seq-image: build/seq/kowtr_seq.vvp

build/seq/tb_kowtr_seq.vvp: rtl/kowtr_seq.sv rtl/tb_kowtr_seq.sv
	mkdir -p build/seq
	iverilog -g2012 -Wall -o $@ $^

seq-bench: build/seq/tb_kowtr_seq.vvp
	vvp -n $<

# Figures only, for sign-off. The testbench ends in $$fatal when a check fails,
# which would read as a crash, so its exit code is dropped here and the printed
# counts carry the verdict. A run that prints nothing still fails sign-off.
seq-figures: build/seq/tb_kowtr_seq.vvp
	-@vvp -n $< | grep -E '^(failures|unknown_outputs) = '

seq-synth:
	yosys -q -p 'read_slang rtl/kowtr_seq.sv; synth -top kowtr_seq; stat'

# TESTS
test: seq-bench
	HOME=$${HOME:-/tmp} PYTHONDONTWRITEBYTECODE=1 $(PYTHON) -m pytest -p no:cacheprovider -q tests

# SIGN-OFF
signoff: seq-image
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@cat signoff/pending

# ONE BENCH AT ONE CORNER
$(BENCHES): seq-image
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0

# DESIGN REVIEW RUNS, outside CI, each at the corner its deck names
$(RUNS):
	ngspice -b benches/review/$@.sp | grep -E '^[a-z0-9_]+ = '

clean:
	rm -rf build
