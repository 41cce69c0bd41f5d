// ============================================================================
// wave.hpp   ngspice wrdata tables
// ============================================================================
#pragma once

#include <string>
#include <vector>

namespace miyori {

// Written with wr_singlescale and wr_vecnames: a line of names, then rows,
// time in the first column
class WaveTable {
public:
    static WaveTable read(const std::string& path);
    static WaveTable parse(const std::string& text, const std::string& origin);

    const std::vector<double>& time() const { return columns_.front(); }
    std::size_t rows() const { return columns_.front().size(); }

    // a name, v(name) for name, or "p,n" for the difference of two columns
    std::vector<double> signal(const std::string& selector) const;
    const std::vector<double>& column(const std::string& name) const;
    bool has_column(const std::string& name) const;
    const std::vector<std::string>& names() const { return names_; }

private:
    int find(const std::string& name) const;

    std::string origin_;
    std::vector<std::string> names_;
    std::vector<std::vector<double>> columns_;
};

// linear interpolation on a non-decreasing time axis, clamped at both ends
double value_at(const std::vector<double>& time, const std::vector<double>& value, double t);

}  // namespace miyori
