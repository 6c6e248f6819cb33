PYTHON ?= python3
CORNER ?= tt

.PHONY: test loop loop-single loop-tight loop-mid vco prescaler divider divider_clear signoff plots clean model model-test tables gds

test: build/model/pll_model build/model/known_answers
	$(PYTHON) -m pytest -q tests

loop: build/model/pll_model gds
	signoff sim signoff/pll.toml loop --corner $(CORNER)

# one transistor run a corner at reltol 1e-4 and chgtol 1e-16, with its ring check at the same
# tolerances; more than two hours a corner, so one corner at a time
loop-tight: build/model/pll_model gds
	signoff sim signoff/pll.toml loop_tight --corner tt,slow,fast -j 1 --out build/signoff/loop_tight

# the transistor run at reltol 3e-4 and chgtol 3e-16, about 1.4 times the CPU of CI's
loop-mid: build/model/pll_model gds
	signoff sim signoff/pll.toml loop_mid --corner $(CORNER) --out build/signoff/loop_mid

loop-single: gds
	signoff sim signoff/pll.toml loop_single --corner $(CORNER)

vco prescaler divider divider_clear: gds
	signoff sim signoff/pll.toml $@ --corner $(CORNER)

signoff: build/model/pll_model build/model/logic_bench gds
	signoff run -j $$(nproc) signoff/pll.toml
	signoff run -j $$(nproc) signoff/prescaler45.toml

# drawn blocks, written by their klayout.db scripts and never committed
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

gds: build/gds/prescaler45.gds

build/gds/%.gds: layout/%.py
	mkdir -p build/gds
	$(LAYOUT_PYTHON) $< $@

# the drawn core's bench at slow and cold, and at fast and hot with low supply; the results are
# kept in doc/crossings.rst
.PHONY: prescaler-crossings
prescaler-crossings: gds
	signoff sim signoff/prescaler45.toml prescaler --corner slow --at temp=-40 --out build/signoff/prescaler45_slow_cold
	signoff sim signoff/prescaler45.toml prescaler --corner fast --at temp=125 --at vdd=1.71 --out build/signoff/prescaler45_fast_hot_low

# one simulation at a time, about 90 CPU minutes; the results are kept in doc/crossings.rst
.PHONY: crossings
crossings: gds
	signoff run -j 1 benches/crossings.toml

model: build/model/pll_model

MODEL_SOURCES := $(filter-out model/logic_verilated.cpp model/logic_bench.cpp,$(wildcard model/*.cpp))
MODEL_HEADERS := $(wildcard model/*.hpp)
RTL_SOURCES := $(wildcard rtl/*.sv)

# verilator builds the logic and the loop model together, at -O2 in place of its default -Os
build/model/pll_model: $(MODEL_SOURCES) $(MODEL_HEADERS) model/logic_verilated.cpp $(RTL_SOURCES) rtl/lint.vlt
	mkdir -p build/model
	verilator --cc --exe --build -j 2 --top-module pll_control --Mdir build/model/obj -o ../pll_model \
		-CFLAGS "-std=c++17 -O2 -I$(CURDIR)/model" -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2" \
		rtl/lint.vlt $(RTL_SOURCES) $(abspath $(MODEL_SOURCES) model/logic_verilated.cpp)

build/model/known_answers: model/tests/known_answers.cpp $(MODEL_SOURCES) $(MODEL_HEADERS)
	mkdir -p build/model
	g++ -std=c++17 -O2 -Wall -Wextra -Imodel -o $@ model/tests/known_answers.cpp \
		model/parameters.cpp model/noise_file.cpp model/filter.cpp model/linear.cpp

model-test: build/model/known_answers build/model/pll_model
	build/model/known_answers
	$(PYTHON) -m pytest -q tests/test_model.py

tables:
	$(PYTHON) scripts/tables.py

# tuning reads the oscillator logs of a whole signoff run in build/signoff/pll, so it is drawn
# only when asked for (make plots PLOTS="lock tuning layout")
PLOTS ?= lock layout

plots: build/model/pll_model gds
	$(PYTHON) scripts/plots.py $(PLOTS)

.PHONY: rtl-lint logic-reset logic-bench

logic-bench: build/model/logic_bench

LOGIC_BENCH_SOURCES := $(filter-out model/main.cpp,$(MODEL_SOURCES)) model/logic_verilated.cpp model/logic_bench.cpp

build/model/logic_bench: $(LOGIC_BENCH_SOURCES) $(MODEL_HEADERS) $(RTL_SOURCES) rtl/lint.vlt
	mkdir -p build/model
	verilator --cc --exe --build -j 2 --top-module pll_control --Mdir build/model/logic_bench_obj -o ../logic_bench \
		-CFLAGS "-std=c++17 -O2 -I$(CURDIR)/model" -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2" \
		rtl/lint.vlt $(RTL_SOURCES) $(abspath $(LOGIC_BENCH_SOURCES))

rtl-lint:
	verilator --lint-only -Wall --top-module pll_control rtl/lint.vlt $(wildcard rtl/*.sv)
	TMPDIR=/tmp yosys -q -p "read_slang $(wildcard rtl/*.sv); synth -top pll_control"

logic-reset:
	mkdir -p build/logic
	iverilog -g2012 -Wall -Wno-timescale -s reset_test -o build/logic/reset_test.vvp \
		tests/logic/reset_test.sv $(wildcard rtl/*.sv)
	vvp -n build/logic/reset_test.vvp | tee build/logic/reset_test.log
	grep -qx 'reset_unknowns = 0' build/logic/reset_test.log

clean:
	rm -rf build
