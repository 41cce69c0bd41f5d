// ============================================================================
// check.hpp   minimal test registry for the miyori tests
// ============================================================================
#pragma once

#include <cmath>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace check {

struct Case {
    std::string name;
    void (*body)();
};

std::vector<Case>& registry();

struct Registrar {
    Registrar(const char* name, void (*body)()) { registry().push_back({name, body}); }
};

struct Miss : std::runtime_error {
    using std::runtime_error::runtime_error;
};

inline void expect(bool condition, const std::string& what)
{
    if (!condition)
        throw Miss(what);
}

inline void near(double value, double expected, double tolerance, const std::string& what)
{
    if (!(std::fabs(value - expected) <= tolerance)) {
        std::ostringstream text;
        text << what << ": " << value << " against " << expected << " +- " << tolerance;
        throw Miss(text.str());
    }
}

// A case may count several checks. Each one passes or fails without
// stopping the case and adds one to the totals.
void count(bool condition, const std::string& what);
void count_near(double value, double expected, double tolerance, const std::string& what);

template <typename Body>
void count_refusal(Body body, const std::string& what)
{
    try {
        body();
    } catch (const std::runtime_error&) {
        count(true, what);
        return;
    }
    count(false, what + " was accepted");
}

struct Counted {
    bool passed;
    std::string what;
};

std::vector<Counted>& counted();

// folders and programs the tests use, set by the runner
std::string root();
std::string scratch(const std::string& name);
std::string binary();
int run(const std::string& command, std::string* output = nullptr);
void write_file(const std::string& path, const std::string& text);
std::string read_file(const std::string& path);
double figure(const std::string& output, const std::string& name);

}  // namespace check

#define TEST_CASE(name)                                                 \
    static void name();                                                 \
    static const check::Registrar name##_registrar(#name, name);        \
    static void name()
