# huiband build and checks

PYTHON ?= python3
RTL := rtl/huiband_logic.sv rtl/huiband_clock.sv rtl/huiband_window.sv
CORNER ?= tt

.PHONY: all rtl test demo signoff sim clean

all: rtl

# compile the logic
rtl: build/rtl/huiband_logic.vvp

build/rtl/huiband_logic.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $(RTL)

# unit tests of the measurement code and the model
test:
	$(PYTHON) -m pytest -q tests

# whole channel at typical: full scale, then -20 dBFS, and their window counts
demo: rtl
	signoff sim signoff/huiband.toml step --corner tt
	@grep -h "window ending" build/signoff/huiband.sim.step/spec/step/tt/command.log

# one bench at one corner, for example: make sim BENCH=filter_a CORNER=ss_cold
sim: rtl
	signoff sim signoff/huiband.toml $(BENCH) --corner $(CORNER)

# every check, every corner
signoff: rtl
	signoff run signoff/huiband.toml

clean:
	rm -rf build
