# Measurement tools
BUILD ?= $(abspath $(CURDIR)/../build/tools)
CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -pedantic
LDLIBS_FFT = -lfftw3 -lm

TOOLS = edges spur power ringfit cycles isf dacsteps dacbasis settle stepsettle stepcompare dacresponse sweepstats
BINARIES = $(addprefix $(BUILD)/,$(TOOLS))

.PHONY: all test clean

all: $(BINARIES)

$(BUILD):
	mkdir -p $@

$(BUILD)/common.o: common.cpp common.hpp | $(BUILD)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

$(BUILD)/spur: spur.cpp $(BUILD)/common.o common.hpp | $(BUILD)
	$(CXX) $(CXXFLAGS) -o $@ $< $(BUILD)/common.o $(LDLIBS_FFT)

$(BUILD)/%: %.cpp $(BUILD)/common.o common.hpp | $(BUILD)
	$(CXX) $(CXXFLAGS) -o $@ $< $(BUILD)/common.o -lm

$(BUILD)/make_waves: tests/make_waves.cpp | $(BUILD)
	$(CXX) $(CXXFLAGS) -o $@ $< -lm

test: $(BINARIES) $(BUILD)/make_waves
	tests/run.sh $(BUILD)

clean:
	rm -f $(BINARIES) $(BUILD)/common.o $(BUILD)/make_waves
	rm -rf $(BUILD)/test_work
