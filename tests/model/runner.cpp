// ============================================================================
// runner.cpp   runs every registered test and counts the results
// ============================================================================
#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <sstream>
#include <sys/stat.h>
#include <sys/wait.h>

#include "check.hpp"

namespace check {

std::vector<Case>& registry()
{
    static std::vector<Case> cases;
    return cases;
}

std::vector<Counted>& counted()
{
    static std::vector<Counted> checks;
    return checks;
}

void count(bool condition, const std::string& what) { counted().push_back({condition, what}); }

void count_near(double value, double expected, double tolerance, const std::string& what)
{
    if (std::fabs(value - expected) <= tolerance) {
        count(true, what);
        return;
    }
    std::ostringstream text;
    text << what << ": " << value << " against " << expected << " +- " << tolerance;
    count(false, text.str());
}

std::string root()
{
    const char* value = std::getenv("MIYORI_ROOT");
    return value ? value : ".";
}

std::string scratch(const std::string& name)
{
    const std::string path = root() + "/build/model/test_run/" + name;
    run("mkdir -p '" + path + "'");
    return path;
}

std::string binary() { return root() + "/build/bin/miyori"; }

int run(const std::string& command, std::string* output)
{
    FILE* pipe = popen((command + " 2>&1").c_str(), "r");
    if (!pipe)
        throw Miss("cannot start: " + command);
    std::string text;
    std::array<char, 4096> buffer;
    for (std::size_t got; (got = std::fread(buffer.data(), 1, buffer.size(), pipe)) > 0;)
        text.append(buffer.data(), got);
    const int status = pclose(pipe);
    if (output)
        *output = text;
    return WIFEXITED(status) ? WEXITSTATUS(status) : 128;
}

void write_file(const std::string& path, const std::string& text)
{
    std::ofstream out(path);
    out << text;
    if (!out)
        throw Miss("cannot write " + path);
}

std::string read_file(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw Miss("cannot read " + path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

double figure(const std::string& output, const std::string& name)
{
    std::istringstream in(output);
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream row(line);
        std::string key, equals;
        double value;
        if (row >> key >> equals >> value && key == name && equals == "=")
            return value;
    }
    throw Miss("no figure " + name + " in output:\n" + output);
}

}  // namespace check

int main(int argc, char** argv)
{
    const std::string only = argc > 1 ? argv[1] : "";
    int passed = 0, failed = 0;
    for (const check::Case& test : check::registry()) {
        if (!only.empty() && test.name.find(only) == std::string::npos)
            continue;
        check::counted().clear();
        std::string stopped;
        try {
            test.body();
        } catch (const std::exception& error) {
            stopped = error.what();
        }

        // counted checks, then the case itself when it counted none or stopped
        int case_failures = 0;
        for (const check::Counted& result : check::counted()) {
            if (result.passed) {
                ++passed;
                continue;
            }
            ++case_failures;
            std::printf("FAIL  %s: %s\n", test.name.c_str(), result.what.c_str());
        }
        const std::size_t checks = check::counted().size();
        if (!stopped.empty()) {
            ++case_failures;
            std::printf("FAIL  %s: %s\n", test.name.c_str(), stopped.c_str());
        } else if (checks == 0) {
            ++passed;
        }
        failed += case_failures;
        if (case_failures == 0 && checks == 0)
            std::printf("ok    %s\n", test.name.c_str());
        else if (case_failures == 0)
            std::printf("ok    %s, %zu checks\n", test.name.c_str(), checks);
        std::fflush(stdout);
    }
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
