# ============================================================================
# Makefile   miyori link tools and their tests
# ============================================================================

MAKEFLAGS += --no-print-directory

ROOT     := $(abspath ..)
BIN      := $(ROOT)/build/bin
OBJ      := $(ROOT)/build/model
CXX      ?= g++
CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -pedantic

SOURCES  := $(wildcard src/*.cpp)
LIBRARY  := $(filter-out src/main.cpp,$(SOURCES))
OBJECTS  := $(patsubst src/%.cpp,$(OBJ)/%.o,$(LIBRARY))
TESTS    := $(wildcard $(ROOT)/tests/model/*.cpp) $(wildcard $(ROOT)/tests/channel/*.cpp)
TEST_OBJ := $(patsubst $(ROOT)/tests/%.cpp,$(OBJ)/tests/%.o,$(TESTS))

all: $(BIN)/miyori

$(BIN)/miyori: $(OBJ)/main.o $(OBJ)/libmiyori.a
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(OBJ)/libmiyori.a: $(OBJECTS)
	ar rcs $@ $^

$(OBJ)/%.o: src/%.cpp $(wildcard src/*.hpp)
	@mkdir -p $(OBJ)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

$(OBJ)/tests/%.o: $(ROOT)/tests/%.cpp $(wildcard src/*.hpp) $(wildcard $(ROOT)/tests/model/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Isrc -I$(ROOT)/tests/model -c -o $@ $<

$(OBJ)/miyori_tests: $(TEST_OBJ) $(OBJ)/libmiyori.a
	$(CXX) $(CXXFLAGS) -o $@ $^

test: $(BIN)/miyori $(OBJ)/miyori_tests
	cd $(ROOT) && MIYORI_ROOT=$(ROOT) $(OBJ)/miyori_tests

clean:
	rm -rf $(OBJ) $(BIN)/miyori

.PHONY: all test clean
