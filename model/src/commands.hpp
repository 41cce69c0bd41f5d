// ============================================================================
// commands.hpp   entry points of the miyori subcommands
// ============================================================================
#pragma once

#include <string>
#include <vector>

namespace miyori {

int run_channel(const std::vector<std::string>& words);
int run_tx(const std::vector<std::string>& words);
int run_words(const std::vector<std::string>& words);
int run_compare(const std::vector<std::string>& words);
int run_eye(const std::vector<std::string>& words);
int run_pulse(const std::vector<std::string>& words);
int run_energy(const std::vector<std::string>& words);
int run_gauss(const std::vector<std::string>& words);
int run_gray(const std::vector<std::string>& words);
int run_modeleye(const std::vector<std::string>& words);

// lane bench
int run_pins(const std::vector<std::string>& words);
int run_difference(const std::vector<std::string>& words);
int run_shift(const std::vector<std::string>& words);
int run_fit(const std::vector<std::string>& words);
int run_superpose(const std::vector<std::string>& words);
int run_noise(const std::vector<std::string>& words);
int run_slicer_noise(const std::vector<std::string>& words);
int run_reach(const std::vector<std::string>& words);
int run_agree(const std::vector<std::string>& words);
int run_launch(const std::vector<std::string>& words);
int run_edges(const std::vector<std::string>& words);
int run_kickback(const std::vector<std::string>& words);
int run_dac_steps(const std::vector<std::string>& words);
int run_decisions(const std::vector<std::string>& words);
int run_probit(const std::vector<std::string>& words);

// pi, demux and clock jitter benches
int run_decode(const std::vector<std::string>& words);
int run_sources(const std::vector<std::string>& words);
int run_curve(const std::vector<std::string>& words);
int run_demux(const std::vector<std::string>& words);
int run_jitter(const std::vector<std::string>& words);

// four-phase bench
int run_stimulus(const std::vector<std::string>& words);
int run_measure(const std::vector<std::string>& words);

// wiring sensitivity
int run_wires(const std::vector<std::string>& words);

}  // namespace miyori
