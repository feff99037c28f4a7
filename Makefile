CONFIG := signoff/dll.toml
CORNER ?= typical
BENCH ?= line
PYTHON ?= python3
TEST_PYTHON ?= /usr/bin/python3

.PHONY: all loop bench model logic logic-power mismatch test unit signoff loop-behavioural clean

all: test

# closed loop on transistors with the logic in it, woken at 600 MHz and stepped to 533 MHz, typical corner
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

# one block bench at one corner while designing
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# model fitted to this corner's block benches, run around the logic
model:
	signoff sim $(CONFIG) model --corner $(CORNER)

# self-checking logic bench and reset test in Icarus
logic:
	$(PYTHON) benches/logic/run.py

# clock and leakage power of the logic synthesised onto the kit's cells, with and without gating
logic-power:
	$(PYTHON) scripts/logic_power.py

# ten fixed-seed mismatch samples of the PFD path, the interpolator and the phase spacing,
# outside CI, written into doc/mismatch.rst; LOOP_ERROR_SLOW is the loop bench's nominal
# static error at slow from the run named in LOOP_ERROR_RUN
LOOP_ERROR_SLOW ?= 10.0
LOOP_ERROR_RUN ?= loop bench at slow in the .ci/run of 72a7658
mismatch:
	$(PYTHON) scripts/mismatch.py -j 3 --loop-error $(LOOP_ERROR_SLOW) --loop-error-source "$(LOOP_ERROR_RUN)"

# measurement scripts against their own cases
# pytest comes from the system interpreter (Debian's python3-pytest), so no registry is reached
unit:
	@$(TEST_PYTHON) -c 'import pytest' 2>/dev/null || \
		{ echo "pytest is missing for $(TEST_PYTHON): install python3-pytest" >&2; exit 1; }
	$(TEST_PYTHON) -m pytest -q tests

# the whole sign-off run, last line SIGNOFF PASS, OPEN or FAIL
signoff:
	signoff run $(CONFIG)

test: unit signoff

# bench-only behavioural loop, a development aid outside the IP
loop-behavioural:
	mkdir -p build/dev && cd build/dev && ngspice -b ../../benches/dev/loop_behavioural.sp

clean:
	rm -rf build
