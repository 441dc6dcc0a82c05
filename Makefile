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

.PHONY: all loop plot-lock netlists tools unit test clean

# Main job: the closed loop at typical
all: loop

loop: tools
	signoff sim $(CONFIG) loop --corner tt

# Lock transient plot from the last `make loop` run (needs gnuplot)
LOOP_RUN := $(BUILD)/signoff/hammock.sim.loop/spec/loop/tt
plot-lock: tools
	$(BUILD)/bin/hmeas periods $(LOOP_RUN)/loop_settle_wave.txt 1.8 > $(LOOP_RUN)/loop_periods.txt
	gnuplot -e "data='$(LOOP_RUN)/loop_periods.txt'; out='doc/lock_transient.png'; \
	  caption='Loop settling run at tt, schematic, twin oscillator (make; make plot-lock)'" \
	  doc/plots/lock_transient.gp

# Netlists written by scripts from their sizes
netlists:
	python3 analog/gen/ramp.py analog/gen/ramp.json analog/ramp.sp
	python3 analog/gen/sampler.py analog/gen/sampler.json analog/sampler.sp
	python3 analog/gen/outdiv.py > analog/outdiv.sp
	python3 analog/gen/outbuf.py > analog/outbuf.sp

tools: $(BUILD)/bin/hmeas

$(BUILD)/bin/hmeas: meas/src/hmeas.cpp $(MEAS_SOURCES) $(HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ meas/src/hmeas.cpp $(MEAS_SOURCES)

$(BUILD)/bin/unit_tests: $(TEST_SOURCES) $(MEAS_SOURCES) meas/src/hmeas.cpp $(HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -DHAMMOCK_UNIT_TEST -o $@ $(TEST_SOURCES) $(MEAS_SOURCES)

unit: $(BUILD)/bin/unit_tests tools
	$(BUILD)/bin/unit_tests
	bash tests/bench/errexit.sh

# What CI runs
test: tools unit
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
