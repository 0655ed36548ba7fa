# Loop model, its tests and the logic bench; run from the repository root as
# make -f model/Makefile TARGET

BUILD ?= build/model
CXX ?= g++
CXXFLAGS ?= -std=c++17 -O3 -Wall -Wextra
VERILATOR ?= verilator
PYTHON ?= python3
MODEL_PARAMS ?= model/params/tt.txt
MODEL_RUN ?= build/run/model

RTL := $(wildcard rtl/*.sv)
MODEL_SOURCES := model/params.cpp model/loop.cpp model/analysis.cpp model/measure.cpp
MODEL_OBJECTS := $(patsubst model/%.cpp,$(BUILD)/%.o,$(MODEL_SOURCES))
HEADERS := $(wildcard model/*.hpp)
VERILATED := $(BUILD)/verilated
VERILATOR_ROOT_DIR = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
VERILATED_FLAGS = -I$(VERILATED) -isystem $(VERILATOR_ROOT_DIR)/include -isystem $(VERILATOR_ROOT_DIR)/include/vltstd

.PHONY: model model-test logic-bench lock-plot clean-model

model: $(BUILD)/hushspur_model

model-test: $(BUILD)/model_test $(BUILD)/hushspur_model
	HUSHSPUR_MODEL_BUILD=$(BUILD) $(PYTHON) -m pytest -q tests/test_model.py

# lock from reset on both channels, and its plot
lock-plot: $(BUILD)/hushspur_model
	@test -f $(MODEL_PARAMS) || { echo "error: no parameter file $(MODEL_PARAMS)"; exit 1; }
	mkdir -p $(MODEL_RUN)
	$(BUILD)/hushspur_model $(MODEL_PARAMS) --out $(MODEL_RUN) > $(MODEL_RUN)/figures.txt
	cat $(MODEL_RUN)/figures.txt
	$(PYTHON) model/lock_plot.py $(MODEL_RUN) --output doc/lock_from_reset.png --label "model, $(MODEL_PARAMS)"

logic-bench: $(BUILD)/logic_bench

$(BUILD)/%.o: model/%.cpp $(HEADERS)
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -c $< -o $@

# Verilated controller: one library of the design, one of the Verilator runtime
$(VERILATED)/Vhushspur_ctrl__ALL.a: $(RTL)
	@test -n "$(RTL)" || { echo "error: no rtl/*.sv to Verilate"; exit 1; }
	@mkdir -p $(VERILATED)
	$(VERILATOR) --cc --build -j 1 -O3 -Wno-fatal --top-module hushspur_ctrl -Mdir $(VERILATED) $(RTL) \
		-CFLAGS "-O2" > $(VERILATED)/build.log

$(VERILATED)/libverilated.a: $(VERILATED)/Vhushspur_ctrl__ALL.a
	@true

$(BUILD)/verilated_controller.o: model/verilated_controller.cpp $(HEADERS) $(VERILATED)/Vhushspur_ctrl__ALL.a
	$(CXX) $(CXXFLAGS) $(VERILATED_FLAGS) -c $< -o $@

CONTROLLER := $(BUILD)/monitors.o $(BUILD)/verilated_controller.o $(VERILATED)/Vhushspur_ctrl__ALL.a \
	$(VERILATED)/libverilated.a

$(BUILD)/hushspur_model: $(BUILD)/main.o $(MODEL_OBJECTS) $(CONTROLLER)
	$(CXX) $(CXXFLAGS) $^ -o $@ -pthread

$(BUILD)/logic_bench: $(BUILD)/logic_bench.o $(MODEL_OBJECTS) $(CONTROLLER)
	$(CXX) $(CXXFLAGS) $^ -o $@ -pthread

$(BUILD)/model_test: tests/model_test.cpp $(MODEL_OBJECTS) $(HEADERS)
	$(CXX) $(CXXFLAGS) -I. tests/model_test.cpp $(MODEL_OBJECTS) -o $@

clean-model:
	rm -rf $(BUILD)
