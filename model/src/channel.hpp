// ============================================================================
// channel.hpp   project channel and its RLGC ladder
// ============================================================================
#pragma once

#include <iosfwd>
#include <string>
#include <vector>

#include "line.hpp"

namespace miyori {

struct Channel {
    CoupledLine line;                    // host trace
    CoupledLine connector;               // edge connector step
    double coupling_capacitance = 0;     // F per leg, at the receiver end
    double reference_impedance = 50;     // ohm per leg

    Abcd abcd(double f) const;
    Complex sdd21(double f) const;
    double flight_delay() const { return line.delay + connector.delay; }
};

Channel project_channel();

// Branch values are totals for the whole line, split evenly over its cells
struct SkinBranch {
    double resistance;
    double inductance;
};

struct DebyeBranch {
    double fraction;   // of the line's nominal capacitance
    double corner_hz;
};

struct LadderFit {
    std::vector<SkinBranch> skin;
    double extra_inductance = 0;
    double capacitance_fraction = 1;
    std::vector<DebyeBranch> debye;
    double skin_error = 0;        // worst relative error of the skin impedance, 0.3 to 40 GHz
    double dielectric_error = 0;  // worst error of the loss term relative to the tangent, 0.3 to 40 GHz

    Complex skin_impedance(double f) const;
    Complex relative_permittivity(double f) const;
};

LadderFit fit_ladder(const CoupledLine& line);

struct Ladder {
    Channel channel;
    LadderFit fit;
    int line_cells = 0;
    int cells_per_loss = 1;       // LC cells between two lumped loss networks
    int connector_cells = 0;

    int loss_networks() const { return line_cells / cells_per_loss; }

    Complex sdd21(double f) const;  // lumped cascade, the same circuit that is written
    void write_netlist(std::ostream& out) const;
};

Ladder build_ladder(const Channel& channel, double line_cell_delay, int cells_per_loss,
                    double connector_cell_delay);

int run_channel(const std::vector<std::string>& words);

}  // namespace miyori
