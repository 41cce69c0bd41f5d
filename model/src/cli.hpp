// ============================================================================
// cli.hpp   options, numbers and text files of the subcommands
// ============================================================================
#pragma once

#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace miyori {

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// bare words allowed besides the options, such as file names
struct Positional {
    std::size_t least = 0;
    std::size_t most = 0;
};

class Arguments {
public:
    Arguments(const std::vector<std::string>& words, const std::set<std::string>& valued,
              const std::set<std::string>& flags = {}, Positional positional = {});

    bool has(const std::string& name) const;
    std::string text(const std::string& name) const;
    std::string text(const std::string& name, const std::string& fallback) const;
    double number(const std::string& name) const;
    double number(const std::string& name, double fallback) const;
    long integer(const std::string& name) const;
    long integer(const std::string& name, long fallback) const;
    const std::vector<std::string>& positional() const { return positional_; }

private:
    std::map<std::string, std::string> values_;
    std::vector<std::string> positional_;
};

// Hex and non-finite values are refused, so a failed ngspice measure never
// reaches a figure as a number.
double parse_number(const std::string& text, const std::string& what);
long parse_integer(const std::string& text, const std::string& what);

std::string read_text(const std::string& path);

// whitespace-separated words of a line
std::vector<std::string> words_of(const std::string& line);

}  // namespace miyori
