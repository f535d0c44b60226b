# Loop model around the Verilated logic
BUILD ?= $(abspath $(CURDIR)/../build/model)
CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -pedantic
VERILATOR ?= verilator
VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
RTL := $(wildcard ../rtl/*.sv)
LOGIC := $(BUILD)/logic

# The register port replaced the ratio input; the model writes RATIO through it where it exists.
REGISTER_PORT := $(shell grep -q 'reg_sel' ../rtl/yt_logic.sv && echo 1)
ifeq ($(REGISTER_PORT),1)
PORT_FLAGS := -DYT_REGISTER_PORT
endif

INCLUDES = -I$(LOGIC) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd
LIBRARIES = $(LOGIC)/Vyt_logic__ALL.a $(LOGIC)/libverilated.a -pthread -lm
SOURCES = ring noise measure analog response supply loop logic settings common
OBJECTS = $(addprefix $(BUILD)/,$(addsuffix .o,$(SOURCES)))
PROGRAMS = $(BUILD)/yt_model $(BUILD)/yt_logic_bench $(BUILD)/model_tests

.PHONY: all test clean

all: $(PROGRAMS)

$(BUILD):
	mkdir -p $@

# The logic is verilated with the project's flags and no -march=native, which gcc 12 miscompiles.
$(LOGIC)/Vyt_logic__ALL.a: $(RTL) Makefile | $(BUILD)
	rm -rf $(LOGIC)
	$(VERILATOR) --cc --build -j 1 -Wno-fatal -O2 --top-module yt_logic --Mdir $(LOGIC) \
		-CFLAGS "-std=c++17 -O2" $(RTL) > $(BUILD)/verilator.log 2>&1 || { cat $(BUILD)/verilator.log; exit 1; }
	@! grep -q -- '-march=native' $(BUILD)/verilator.log || { echo "model: -march=native in the Verilator build" >&2; exit 1; }

$(BUILD)/common.o: ../tools/common.cpp ../tools/common.hpp | $(BUILD)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

$(BUILD)/logic.o: logic.cpp logic.hpp $(LOGIC)/Vyt_logic__ALL.a
	$(CXX) $(CXXFLAGS) -Wno-pedantic $(PORT_FLAGS) $(INCLUDES) -c -o $@ $<

$(BUILD)/%.o: %.cpp *.hpp $(LOGIC)/Vyt_logic__ALL.a | $(BUILD)
	$(CXX) $(CXXFLAGS) $(PORT_FLAGS) -c -o $@ $<

$(BUILD)/%: %.cpp $(OBJECTS)
	$(CXX) $(CXXFLAGS) $(PORT_FLAGS) -o $@ $< $(OBJECTS) $(LIBRARIES)

$(BUILD)/model_tests: tests/model_tests.cpp $(OBJECTS)
	$(CXX) $(CXXFLAGS) $(PORT_FLAGS) -o $@ $< $(OBJECTS) $(LIBRARIES)

test: all
	$(BUILD)/model_tests
	tests/run.sh $(BUILD)

clean:
	rm -rf $(BUILD)
