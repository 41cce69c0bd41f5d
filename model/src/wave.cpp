// ============================================================================
// wave.cpp   wrdata reader and interpolation
// ============================================================================
#include "wave.hpp"

#include <algorithm>
#include <cctype>
#include <sstream>

#include "cli.hpp"

namespace miyori {

namespace {

std::string lower(std::string text)
{
    for (char& c : text)
        c = char(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

// v(name) and name are the same column
std::string bare(const std::string& name)
{
    const std::string low = lower(name);
    if (low.size() > 3 && low.compare(0, 2, "v(") == 0 && low.back() == ')')
        return low.substr(2, low.size() - 3);
    return low;
}

std::vector<std::string> split_fields(const std::string& line)
{
    std::istringstream row(line);
    std::vector<std::string> fields;
    for (std::string field; row >> field;)
        fields.push_back(field);
    return fields;
}

}  // namespace

WaveTable WaveTable::read(const std::string& path) { return parse(read_text(path), path); }

WaveTable WaveTable::parse(const std::string& text, const std::string& origin)
{
    WaveTable table;
    table.origin_ = origin;
    std::istringstream in(text);
    std::string line;
    if (!std::getline(in, line))
        throw Failure(origin + ": empty file");
    std::istringstream header(line);
    for (std::string name; header >> name;)
        table.names_.push_back(name);
    if (table.names_.size() < 2)
        throw Failure(origin + ": header needs time and at least one column");
    for (std::size_t i = 0; i < table.names_.size(); ++i)
        for (std::size_t k = 0; k < i; ++k)
            if (bare(table.names_[i]) == bare(table.names_[k]))
                throw Failure(origin + ": column " + table.names_[i] + " appears twice (wr_singlescale unset?)");

    table.columns_.assign(table.names_.size(), {});
    int line_number = 1;
    while (std::getline(in, line)) {
        ++line_number;
        const std::vector<std::string> fields = split_fields(line);
        if (fields.empty())
            continue;
        if (fields.size() != table.names_.size())
            throw Failure(origin + ": line " + std::to_string(line_number) + " has " +
                          std::to_string(fields.size()) + " fields, header has " +
                          std::to_string(table.names_.size()));
        table.add_row(fields, line_number);
    }
    table.require_rows();
    return table;
}

WaveTable WaveTable::read_pairs(const std::string& path, const std::vector<std::string>& names)
{
    return parse_pairs(read_text(path), path, names);
}

WaveTable WaveTable::parse_pairs(const std::string& text, const std::string& origin,
                                 const std::vector<std::string>& names)
{
    WaveTable table;
    table.origin_ = origin;
    table.names_.push_back("time");
    table.names_.insert(table.names_.end(), names.begin(), names.end());
    table.columns_.assign(table.names_.size(), {});
    const std::size_t width = 2 * names.size();

    std::istringstream in(text);
    std::string line;
    int line_number = 0;
    while (std::getline(in, line)) {
        ++line_number;
        const std::vector<std::string> fields = split_fields(line);
        if (fields.empty())
            continue;
        if (fields.size() != width)
            throw Failure(origin + ": line " + std::to_string(line_number) + " has " +
                          std::to_string(fields.size()) + " fields, " + std::to_string(width) + " expected");
        std::vector<std::string> kept = {fields[0]};
        for (std::size_t i = 1; i < width; i += 2)
            kept.push_back(fields[i]);
        table.add_row(kept, line_number);
    }
    if (table.columns_.front().empty())
        throw Failure(origin + ": empty file");
    table.require_rows();
    return table;
}

void WaveTable::add_row(const std::vector<std::string>& fields, int line_number)
{
    for (std::size_t i = 0; i < fields.size(); ++i)
        columns_[i].push_back(parse_number(fields[i], origin_ + " line " + std::to_string(line_number)));
    const auto& t = columns_.front();
    if (t.size() > 1 && t[t.size() - 1] < t[t.size() - 2])
        throw Failure(origin_ + ": time goes backwards at line " + std::to_string(line_number));
}

void WaveTable::require_rows() const
{
    if (columns_.front().size() < 2)
        throw Failure(origin_ + ": fewer than two rows");
}

int WaveTable::find(const std::string& name) const
{
    for (std::size_t i = 1; i < names_.size(); ++i)
        if (bare(names_[i]) == bare(name))
            return int(i);
    return -1;
}

bool WaveTable::has_column(const std::string& name) const { return find(name) >= 0; }

const std::vector<double>& WaveTable::column(const std::string& name) const
{
    const int index = find(name);
    if (index < 0)
        throw Failure(origin_ + ": no column " + name);
    return columns_[index];
}

std::vector<double> WaveTable::signal(const std::string& selector) const
{
    const std::size_t comma = selector.find(',');
    if (comma == std::string::npos)
        return column(selector);
    const std::vector<double>& positive = column(selector.substr(0, comma));
    const std::vector<double>& negative = column(selector.substr(comma + 1));
    std::vector<double> difference(positive.size());
    for (std::size_t i = 0; i < positive.size(); ++i)
        difference[i] = positive[i] - negative[i];
    return difference;
}

double value_at(const std::vector<double>& time, const std::vector<double>& value, double t)
{
    if (t <= time.front())
        return value.front();
    if (t >= time.back())
        return value.back();
    const std::size_t upper = std::size_t(std::upper_bound(time.begin(), time.end(), t) - time.begin());
    const std::size_t lower = upper - 1;
    const double span = time[upper] - time[lower];
    if (span <= 0)
        return value[upper];
    return value[lower] + (value[upper] - value[lower]) * (t - time[lower]) / span;
}

double held_value_at(const std::vector<double>& time, const std::vector<double>& value, double t)
{
    const long last_held = long(time.size()) - 2;
    const long index = long(std::upper_bound(time.begin(), time.end(), t) - time.begin()) - 1;
    return value[std::size_t(std::clamp(index, 0L, std::max(last_held, 0L)))];
}

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value, double level,
                              bool rising)
{
    std::vector<double> found;
    for (std::size_t i = 1; i < time.size(); ++i) {
        const bool up = value[i - 1] < level && value[i] >= level;
        const bool down = value[i - 1] >= level && value[i] < level;
        if (rising ? up : down) {
            const double fraction = (level - value[i - 1]) / (value[i] - value[i - 1]);
            found.push_back(time[i - 1] + fraction * (time[i] - time[i - 1]));
        }
    }
    return found;
}

}  // namespace miyori
