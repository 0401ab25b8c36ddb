# kregfront: build, main bench and CI check

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
OWN_BENCHES := tia_op vth_sweep ldo_op ldo_step cmp_delay injector_dc

.PHONY: all rtl deps tools unit signoff pending test op clean

all: deps tools rtl
	signoff sim signoff/kregfront.toml prbs --corner tt

rtl: build/selftest.vvp

build/selftest.vvp: rtl/selftest.sv
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ $<

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# The simulators and the kit come with this kind of machine; say so plainly if one is missing.
tools:
	@for tool in ngspice iverilog vvp signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool" >&2; exit 1; }; done
	@test -f /usr/local/lib/ngspice/ivlng.so || { echo "missing ngspice's ivlng.so for d_cosim" >&2; exit 1; }
	@test -d "$$PDK_ROOT/sky130A" || { echo "missing sky130A under PDK_ROOT" >&2; exit 1; }

unit:
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; done; exit $$status

pending:
	@echo "Pending (signoff/pending):"; cat signoff/pending

test: deps tools rtl unit signoff pending

# own operating-point and block benches, typical and slow
op: deps tools rtl
	@for bench in $(OWN_BENCHES); do for corner in tt slow; do \
	  signoff sim signoff/kregfront.toml $$bench --corner $$corner || exit 1; done; done

clean:
	rm -rf build
