# ----------------------------------------------------------------------------
# Makefile : builds, runs and checks hammock-clock
# ----------------------------------------------------------------------------

CXX      ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra -Werror
BUILD    := build
CONFIG   := signoff/hammock.toml

MEAS_SOURCES := $(filter-out meas/src/hmeas.cpp,$(wildcard meas/src/*.cpp))
TEST_SOURCES := $(wildcard meas/tests/*.cpp)
HEADERS      := $(wildcard meas/src/*.hpp meas/tests/*.hpp)

.PHONY: all loop loop-long plot-lock netlists tools unit model model-unit logic-bench model-cases bench-tests test clean

# Main job: the closed loop at typical
all: loop

loop: tools
	signoff sim $(CONFIG) loop --corner tt

# Long loop run, outside CI: a copy of the project with its own loop settings
LONG_RUN := $(BUILD)/loop-long
CORNER   ?= tt
loop-long: tools
	rm -rf $(LONG_RUN) && mkdir -p $(LONG_RUN)/build
	cp -r analog bench signoff $(LONG_RUN)/
	ln -s $(abspath $(BUILD)/bin) $(LONG_RUN)/build/bin
	sed -i -e 's/^settle_periods=[0-9]*/settle_periods=400/' \
	  -e 's/^transistor_periods=[0-9]*/transistor_periods=60/' $(LONG_RUN)/bench/loop_settings.sh
	cd $(LONG_RUN) && signoff sim $(CONFIG) loop --corner $(CORNER)

# Lock transient plot from the last `make loop` run (needs gnuplot)
LOOP_RUN := $(BUILD)/signoff/hammock.sim.loop/spec/loop/tt
plot-lock: tools
	$(BUILD)/bin/hmeas periods $(LOOP_RUN)/loop_settle_wave.txt 1.8 > $(LOOP_RUN)/loop_periods.txt
	gnuplot -e "data='$(LOOP_RUN)/loop_periods.txt'; out='doc/lock_transient.png'; \
	  caption='Loop settling run at tt, schematic, twin oscillator (make; make plot-lock)'" \
	  doc/plots/lock_transient.gp

# ----------------------------------------------------------------------------
# Block benches at the crossings, outside CI
# ----------------------------------------------------------------------------
# One signoff sim at a time, which keeps to two ngspice processes. make -k
# goes on past a crossing with a missed row. Results in doc/crossings.rst.
CROSS_BENCHES := osc div outdiv ripple coldstart model
CROSS_FLAGS   := --samples 0 -j 1
CROSS_RUN     := $(BUILD)/crossings
CROSSINGS     := ss_cold ff_hot_low ss_hot_rc_low ff_cold_rc_high

.PHONY: crossings $(CROSSINGS)

crossings: $(CROSSINGS)

ss_cold: tools
	signoff sim $(CONFIG) $(CROSS_BENCHES) --corner ss_hot --at temp=-40 $(CROSS_FLAGS) --out $(CROSS_RUN)/$@

ff_hot_low: tools
	signoff sim $(CONFIG) $(CROSS_BENCHES) --corner ff_cold --at temp=125 --at vdd=1.71 $(CROSS_FLAGS) \
	  --out $(CROSS_RUN)/$@

ss_hot_rc_low: tools
	signoff sim bench/crossings.toml $(CROSS_BENCHES) --corner $@ --at temp=125 $(CROSS_FLAGS) --out $(CROSS_RUN)/$@

ff_cold_rc_high: tools
	signoff sim bench/crossings.toml $(CROSS_BENCHES) --corner $@ --at temp=-40 $(CROSS_FLAGS) --out $(CROSS_RUN)/$@

# Ramp layout: .mag and GDS in build/layout, and the PNG of doc/layout_ramp.png
PYTHON_EXE ?= python3
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
.PHONY: layout-ramp
layout-ramp:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ramp.tcl
	$(PYTHON_EXE) layout/render.py $(BUILD)/layout/ramp.gds doc/layout_ramp.png 1000

# Netlists written by scripts from their sizes
netlists:
	python3 analog/gen/outdiv.py > analog/outdiv.sp
	python3 analog/gen/outbuf.py > analog/outbuf.sp

# Drawn sampler: GDS and .mag in build/layout, picture in doc. The schematic
# that the drawn block is matched against drops the estimated wire loads,
# which LVS refuses as ideal elements.
SAMPLER_GDS := $(BUILD)/layout/sampler.gds
SAMPLER_LVS := $(BUILD)/layout/sampler.sp
.PHONY: layout-sampler
$(SAMPLER_GDS): layout/sampler.tcl
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/sampler.tcl

$(SAMPLER_LVS): analog/sampler.sp
	@mkdir -p $(@D)
	grep -v '^Cw' analog/sampler.sp > $@

layout-sampler: $(SAMPLER_GDS) $(SAMPLER_LVS)
	$(PYTHON_EXE) layout/render.py $(SAMPLER_GDS) doc/layout_sampler.png 1400

tools: $(BUILD)/bin/hmeas $(BUILD)/bin/hammock_model

$(BUILD)/bin/hmeas: meas/src/hmeas.cpp $(MEAS_SOURCES) $(HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ meas/src/hmeas.cpp $(MEAS_SOURCES)

$(BUILD)/bin/unit_tests: $(TEST_SOURCES) $(MEAS_SOURCES) meas/src/hmeas.cpp $(HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -DHAMMOCK_UNIT_TEST -o $@ $(TEST_SOURCES) $(MEAS_SOURCES)

unit: $(BUILD)/bin/unit_tests tools
	$(BUILD)/bin/unit_tests
	bash tests/bench/errexit.sh
	bash tests/bench/osc_search.sh

# ----------------------------------------------------------------------------
# Loop model around the Verilated logic
# ----------------------------------------------------------------------------
VERILATOR      ?= verilator
RTL            := rtl/hammock_ctrl.sv
VERILATOR_INC  := $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2> /dev/null)/include
VERILATED      := $(BUILD)/verilated
VERILATED_LIBS := $(VERILATED)/Vhammock_ctrl__ALL.a $(VERILATED)/libverilated.a
MODEL_FLAGS    := $(CXXFLAGS) -Imodel/src -isystem $(VERILATED) -isystem $(VERILATOR_INC) \
                  -isystem $(VERILATOR_INC)/vltstd
MODEL_SOURCES  := $(wildcard model/src/*.cpp)
MODEL_LIBRARY  := $(filter-out model/src/hammock_model.cpp,$(MODEL_SOURCES))
MODEL_HEADERS  := $(wildcard model/src/*.hpp)
MODEL_TESTS    := $(wildcard model/tests/*.cpp) meas/tests/main.cpp
TEST_HEADERS   := $(wildcard model/tests/*.hpp) meas/tests/check.hpp

$(VERILATED_LIBS) &: $(RTL)
	@mkdir -p $(VERILATED)
	$(VERILATOR) --cc --build -j 2 -O2 -CFLAGS -O2 --Mdir $(VERILATED) --top-module hammock_ctrl \
	  $(RTL)

model: $(BUILD)/bin/hammock_model

$(BUILD)/bin/hammock_model: $(MODEL_SOURCES) $(MODEL_HEADERS) $(VERILATED_LIBS)
	@mkdir -p $(@D)
	$(CXX) $(MODEL_FLAGS) -o $@ $(MODEL_SOURCES) $(VERILATED_LIBS) -pthread

$(BUILD)/bin/model_tests: $(MODEL_TESTS) $(MODEL_LIBRARY) $(MODEL_HEADERS) $(TEST_HEADERS) $(VERILATED_LIBS) \
                          $(BUILD)/bin/hammock_model
	@mkdir -p $(@D)
	$(CXX) $(MODEL_FLAGS) -Imeas/tests -DHAMMOCK_CASES='"$(CURDIR)/tests/cases"' \
	  -DHAMMOCK_MODEL='"$(CURDIR)/$(BUILD)/bin/hammock_model"' -o $@ \
	  $(MODEL_TESTS) $(MODEL_LIBRARY) $(VERILATED_LIBS) -pthread

model-unit: $(BUILD)/bin/model_tests
	$(BUILD)/bin/model_tests

# Self-checking logic bench, run by bench/logic.sh
logic-bench: $(BUILD)/bin/logic_bench

$(BUILD)/bin/logic_bench: model/bench/logic_bench.cpp $(MODEL_LIBRARY) $(MODEL_HEADERS) $(VERILATED_LIBS)
	@mkdir -p $(@D)
	$(CXX) $(MODEL_FLAGS) -DHAMMOCK_CASES='"$(CURDIR)/tests/cases"' -o $@ \
	  model/bench/logic_bench.cpp $(MODEL_LIBRARY) $(VERILATED_LIBS) -pthread

# Parameter sets of the model's tests and the logic bench
model-cases:
	python3 tests/cases/model_params.py tests/cases

# A failing deck must stop the loop bench
bench-tests: tools
	bash tests/loop_failed_run.sh

# What CI runs; the CPU total counts every bench and fault run. Benches run
# two or three ngspice processes each, so signoff starts half as many benches
# as there are cores: with every core oversubscribed the same runs took up to
# 1.8 times their CPU time.
SIGNOFF_JOBS := $(shell n=$$(nproc); echo $$(( n > 1 ? n / 2 : 1 )))

test: tools unit model-unit bench-tests $(SAMPLER_GDS) $(SAMPLER_LVS)
	signoff run signoff/sampler.toml
	/usr/bin/time -f 'signoff run: %e s wall, %U s user, %S s system' signoff run -j $(SIGNOFF_JOBS) $(CONFIG)

clean:
	rm -rf $(BUILD)
