CONFIG := signoff/dll.toml
CORNER ?= typical
BENCH ?= line

.PHONY: all loop bench test unit signoff loop-behavioural clean

all: test

# closed loop on transistors at 533 MHz, typical corner
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

# one block bench at one corner while designing
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# measurement scripts against their own cases
unit:
	python3 -m pytest -q tests

# the whole sign-off run, last line SIGNOFF PASS, OPEN or FAIL
signoff:
	signoff run $(CONFIG)

test: unit signoff

# bench-only behavioural loop, a development aid outside the IP
loop-behavioural:
	mkdir -p build/dev && cd build/dev && ngspice -b ../../benches/dev/loop_behavioural.sp

clean:
	rm -rf build
