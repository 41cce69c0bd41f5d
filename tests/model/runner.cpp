// ============================================================================
// runner.cpp   runs every registered test and counts the results
// ============================================================================
#include <array>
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
        try {
            test.body();
            ++passed;
            std::printf("ok    %s\n", test.name.c_str());
        } catch (const std::exception& error) {
            ++failed;
            std::printf("FAIL  %s: %s\n", test.name.c_str(), error.what());
        }
        std::fflush(stdout);
    }
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed == 0 ? 0 : 1;
}
