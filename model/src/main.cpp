// ============================================================================
// main.cpp   miyori subcommand dispatch
// ============================================================================
#include <cstdio>
#include <exception>
#include <map>
#include <string>
#include <vector>

#include "commands.hpp"

int main(int argc, char** argv)
{
    const std::map<std::string, int (*)(const std::vector<std::string>&)> commands = {
        {"channel", miyori::run_channel}, {"tx", miyori::run_tx},         {"words", miyori::run_words},
        {"compare", miyori::run_compare}, {"eye", miyori::run_eye},       {"pulse", miyori::run_pulse},
        {"energy", miyori::run_energy},   {"gauss", miyori::run_gauss},   {"gray", miyori::run_gray},
        {"modeleye", miyori::run_modeleye},

        {"pins", miyori::run_pins},           {"difference", miyori::run_difference},
        {"shift", miyori::run_shift},         {"fit", miyori::run_fit},
        {"superpose", miyori::run_superpose}, {"noise", miyori::run_noise},
        {"slicer-noise", miyori::run_slicer_noise},
        {"reach", miyori::run_reach},         {"agree", miyori::run_agree},
        {"launch", miyori::run_launch},       {"edges", miyori::run_edges},
        {"kickback", miyori::run_kickback},   {"dac-steps", miyori::run_dac_steps},
        {"decisions", miyori::run_decisions}, {"probit", miyori::run_probit},

        {"decode", miyori::run_decode},       {"sources", miyori::run_sources},
        {"curve", miyori::run_curve},         {"demux", miyori::run_demux},
        {"jitter", miyori::run_jitter},

        {"stimulus", miyori::run_stimulus},   {"measure", miyori::run_measure},

        {"wires", miyori::run_wires},
    };
    if (argc < 2 || !commands.count(argv[1])) {
        std::fprintf(stderr, "miyori: unknown or missing subcommand%s%s\n", argc < 2 ? "" : " ",
                     argc < 2 ? "" : argv[1]);
        return 2;
    }
    try {
        return commands.at(argv[1])(std::vector<std::string>(argv + 2, argv + argc));
    } catch (const std::exception& error) {
        std::fprintf(stderr, "miyori %s: %s\n", argv[1], error.what());
        return 1;
    }
}
