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
int run_stateye(const std::vector<std::string>& words);
int run_modeleye(const std::vector<std::string>& words);

}  // namespace miyori
