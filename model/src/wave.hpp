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

    // Written without wr_singlescale and wr_vecnames: no header, and a time
    // column before each vector's own. The named vectors take the value
    // columns in order, and the first time column is kept.
    static WaveTable read_pairs(const std::string& path, const std::vector<std::string>& names);
    static WaveTable parse_pairs(const std::string& text, const std::string& origin,
                                 const std::vector<std::string>& names);

    const std::vector<double>& time() const { return columns_.front(); }
    std::size_t rows() const { return columns_.front().size(); }

    // a name, v(name) for name, or "p,n" for the difference of two columns
    std::vector<double> signal(const std::string& selector) const;
    const std::vector<double>& column(const std::string& name) const;
    bool has_column(const std::string& name) const;
    const std::vector<std::string>& names() const { return names_; }

private:
    int find(const std::string& name) const;
    void add_row(const std::vector<std::string>& fields, int line_number);
    void require_rows() const;

    std::string origin_;
    std::vector<std::string> names_;
    std::vector<std::vector<double>> columns_;
};

// linear interpolation on a non-decreasing time axis, clamped at both ends
double value_at(const std::vector<double>& time, const std::vector<double>& value, double t);

// Sample and hold: the last sample at or before t. The final sample is never
// taken, and a t before the first sample takes the first.
double held_value_at(const std::vector<double>& time, const std::vector<double>& value, double t);

// Level crossings in sample order, linearly interpolated. A rising crossing
// goes from below the level to at or above it, a falling one back, so the
// two alternate.
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value, double level,
                              bool rising);

}  // namespace miyori
