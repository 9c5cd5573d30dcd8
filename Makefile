# KOWTR build, benches and tests

CONFIG  ?= signoff/kowtr.toml
CORNER  ?= tt
PYTHON  ?= python3
BENCHES := rms16 rms16_5u flat ripple4 settle startup step sqstep testmode supply crest3
RUNS    := law pinz sqpole

.PHONY: all test signoff pending seq-image seq-bench seq-synth $(BENCHES) $(RUNS) clean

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

# DESIGN REVIEW RUNS, outside CI
$(RUNS):
	$(PYTHON) tools/review_run.py $@

clean:
	rm -rf build
