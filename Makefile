# ----------------------------------------------------------------------------
# Makefile : builds, runs and checks hammock-clock
# ----------------------------------------------------------------------------

CXX      ?= g++
CXXFLAGS ?= -O2 -std=c++17 -Wall -Wextra -Werror
BUILD    := build
CONFIG   := signoff/hammock.toml

MEAS_SOURCES := $(filter-out model/src/hmeas.cpp,$(wildcard model/src/*.cpp))
TEST_SOURCES := $(wildcard model/tests/*.cpp)
HEADERS      := $(wildcard model/src/*.hpp model/tests/*.hpp)

.PHONY: all loop tools unit test clean

# Main job: the closed loop at typical
all: loop

loop: tools
	signoff sim $(CONFIG) loop --corner tt

tools: $(BUILD)/bin/hmeas

$(BUILD)/bin/hmeas: model/src/hmeas.cpp $(MEAS_SOURCES) $(HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ model/src/hmeas.cpp $(MEAS_SOURCES)

$(BUILD)/bin/unit_tests: $(TEST_SOURCES) $(MEAS_SOURCES) model/src/hmeas.cpp $(HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -DHAMMOCK_UNIT_TEST -o $@ $(TEST_SOURCES) $(MEAS_SOURCES)

unit: $(BUILD)/bin/unit_tests
	$(BUILD)/bin/unit_tests

# What CI runs
test: tools unit
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
