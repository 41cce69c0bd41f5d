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
