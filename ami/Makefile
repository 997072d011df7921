# KRIVT receiver IBIS-AMI model: the shared library and the files that ship beside it

BUILD := $(abspath $(CURDIR)/../build/ami)
SOURCES := parameters.cpp eye.cpp receiver.cpp krivt_rx.cpp
OBJECTS := $(SOURCES:%.cpp=$(BUILD)/%.o)
LIBRARY := $(BUILD)/krivt_rx.so
SHIPPED := $(BUILD)/krivt_rx.ami $(BUILD)/krivt_rx.ibs

CXX := g++
CXXFLAGS := -std=c++17 -O2 -fPIC -Wall -Wextra -Wpedantic
LDFLAGS := -shared

.PHONY: all clean

all: $(LIBRARY) $(SHIPPED)

$(LIBRARY): $(OBJECTS)
	$(CXX) $(LDFLAGS) -o $@ $^

$(BUILD)/%.o: %.cpp | $(BUILD)
	$(CXX) $(CXXFLAGS) -MMD -MP -c $< -o $@

$(SHIPPED): $(BUILD)/%: % | $(BUILD)
	cp $< $@

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)

-include $(OBJECTS:.o=.d)
