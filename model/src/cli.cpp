// ============================================================================
// cli.cpp   options, strict numbers and text files
// ============================================================================
#include "cli.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace miyori {

Arguments::Arguments(const std::vector<std::string>& words, const std::set<std::string>& valued,
                     const std::set<std::string>& flags, Positional positional)
{
    for (std::size_t i = 0; i < words.size(); ++i) {
        const std::string& word = words[i];
        if (word.rfind("--", 0) != 0) {
            if (positional_.size() >= positional.most)
                throw Failure("unexpected argument '" + word + "'");
            positional_.push_back(word);
            continue;
        }
        const std::string name = word.substr(2);
        if (values_.count(name))
            throw Failure("option --" + name + " given twice");
        if (flags.count(name)) {
            values_[name] = "1";
            continue;
        }
        if (!valued.count(name))
            throw Failure("unknown option --" + name);
        if (i + 1 >= words.size())
            throw Failure("option --" + name + " needs a value");
        values_[name] = words[++i];
    }
    if (positional_.size() < positional.least)
        throw Failure("needs " + std::to_string(positional.least) + " arguments, got " +
                      std::to_string(positional_.size()));
}

bool Arguments::has(const std::string& name) const { return values_.count(name) != 0; }

std::string Arguments::text(const std::string& name) const
{
    auto found = values_.find(name);
    if (found == values_.end())
        throw Failure("missing option --" + name);
    return found->second;
}

std::string Arguments::text(const std::string& name, const std::string& fallback) const
{
    return has(name) ? text(name) : fallback;
}

double Arguments::number(const std::string& name) const { return parse_number(text(name), "--" + name); }

double Arguments::number(const std::string& name, double fallback) const
{
    return has(name) ? number(name) : fallback;
}

long Arguments::integer(const std::string& name) const { return parse_integer(text(name), "--" + name); }

long Arguments::integer(const std::string& name, long fallback) const
{
    return has(name) ? integer(name) : fallback;
}

double parse_number(const std::string& text, const std::string& what)
{
    if (text.empty())
        throw Failure("empty value for " + what);
    if (text.find_first_of("xXpP") != std::string::npos)
        throw Failure("not a number for " + what + ": '" + text + "'");
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    const double value = std::strtod(begin, &end);
    // ngspice writes denormals such as 5e-323, so only an overflow is refused
    const bool overflow = errno == ERANGE && std::fabs(value) > 1.0;
    if (end != begin + text.size() || overflow || !std::isfinite(value))
        throw Failure("not a number for " + what + ": '" + text + "'");
    return value;
}

long parse_integer(const std::string& text, const std::string& what)
{
    if (text.empty())
        throw Failure("empty value for " + what);
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    const long value = std::strtol(begin, &end, 10);
    if (end != begin + text.size() || errno == ERANGE)
        throw Failure("not an integer for " + what + ": '" + text + "'");
    return value;
}

std::vector<std::string> words_of(const std::string& line)
{
    std::istringstream in(line);
    std::vector<std::string> words;
    for (std::string word; in >> word;)
        words.push_back(word);
    return words;
}

std::string read_text(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw Failure("cannot read " + path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

}  // namespace miyori
