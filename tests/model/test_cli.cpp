// ============================================================================
// test_cli.cpp   subcommands through the miyori binary
// ============================================================================
#include <cmath>
#include <sstream>

#include "check.hpp"
#include "cli.hpp"
#include "prbs.hpp"

namespace {

std::string command(const std::string& arguments) { return check::binary() + " " + arguments; }

void refused(const std::string& arguments, const std::string& what)
{
    std::string output;
    const int status = check::run(command(arguments), &output);
    check::expect(status != 0, what + ": exit status 0 for '" + arguments + "'");
    check::expect(output.find('\n') == output.size() - 1 && output.rfind("miyori", 0) == 0,
                  what + ": not one line starting with miyori: " + output);
}

std::string cases() { return check::root() + "/tests/cases/model/"; }

// sent list and a received stream that drops the first 9 bits and holds 160
void write_streams(const std::string& folder, bool flip)
{
    miyori::Prbs7 prbs(miyori::prbs7_state_from_seed(2));
    std::ostringstream sent, received;
    std::vector<int> bits;
    for (int n = 0; n < 200; ++n) {
        bits.push_back(prbs.next());
        sent << n << " " << bits.back() << " " << 1e-9 + n * 50e-12 << "\n";
    }
    received << "1111000011\n";
    for (int n = 9; n < 169; ++n)
        received << (flip && n == 100 ? 1 - bits[n] : bits[n]);
    received << "\n";
    check::write_file(folder + "/sent.bits", sent.str());
    check::write_file(folder + "/received.txt", received.str());
}

}  // namespace

TEST_CASE(every_subcommand_refuses_bad_arguments)
{
    refused("", "no subcommand");
    refused("channels --out x", "unknown subcommand");
    refused("channel", "channel without --out");
    refused("channel --out /nonexistent/folder", "channel into a missing folder");
    refused("tx --bits 10 --leadin 5 --seed 1", "tx without --out");
    refused("tx --bits 10 --leadin 5 --seed 1 --out x.txt", "tx into a non-.sp file");
    refused("tx --bits ten --leadin 5 --seed 1 --out x.sp", "tx with a garbled count");
    refused("tx --bits 10 --leadin 0 --seed 1 --out x.sp", "tx without lead-in");
    refused("tx --bits 10 --leadin 5 --seed 1 --pattern prbs9 --out x.sp", "tx with an unknown pattern");
    refused("tx --bits 10 --leadin 5 --seed 1 --jitter --out x.sp", "tx with an unknown option");
    refused("words --wave " + cases() + "garbled_wave.txt --vdd 0.7", "words on a garbled file");
    refused("words --wave /nonexistent.txt --vdd 0.7", "words on a missing file");
    refused("compare --sent " + cases() + "sent_bad_value.bits --received " + cases() + "received_short.txt",
            "compare with a garbled sent list");
    refused("eye --wave " + cases() + "garbled_wave.txt --bits x.bits --h1 10", "eye on a garbled file");
    refused("pulse --wave " + cases() + "garbled_wave.txt --column data0 --t0 1e-12", "pulse on a garbled file");
    refused("energy --wave " + cases() + "garbled_wave.txt --column data0 --vdd 0.7 --from 0 --to 1e-12",
            "energy on a garbled file");
    refused("gauss --seed 1 --sigma 1e-3", "gauss without --count");
    refused("gauss --seed 1 --sigma -1 --count 3", "gauss with a negative sigma");
    refused("gray --code 64", "gray code out of range");
    refused("gray", "gray without a request");
}

TEST_CASE(compare_through_files)
{
    const std::string folder = check::scratch("compare");
    std::string output;
    write_streams(folder, false);
    check::expect(check::run(command("compare --sent " + folder + "/sent.bits --received " + folder + "/received.txt"),
                             &output) == 0, "compare ran: " + output);
    check::near(check::figure(output, "prbs_bits"), 127, 0, "bits compared");
    check::near(check::figure(output, "prbs_errors"), 0, 0, "errors");

    write_streams(folder, true);
    check::run(command("compare --sent " + folder + "/sent.bits --received " + folder + "/received.txt"), &output);
    check::near(check::figure(output, "prbs_errors"), 1, 0, "one flipped bit");

    refused("compare --sent " + folder + "/sent.bits --received " + cases() + "received_short.txt",
            "too short a received stream");
    refused("compare --sent " + folder + "/sent.bits --received /nonexistent.txt", "missing received file");
}

TEST_CASE(energy_through_files_and_its_sign)
{
    const std::string folder = check::scratch("energy");
    check::write_file(folder + "/supply.txt", "time i(vdd)\n0 -2e-3\n1e-9 -2e-3\n2e-9 -2e-3\n");
    check::write_file(folder + "/swapped.txt", "time i(vdd)\n0 2e-3\n1e-9 2e-3\n2e-9 2e-3\n");
    std::string output;
    const std::string common = " --column 'i(vdd)' --vdd 0.7 --from 0.2e-9 --to 1.8e-9 --bitrate 2e10 --iref 50e-6";
    // supply.txt holds ngspice's i(vdd), negative; swapped.txt holds the supply current itself
    check::expect(check::run(command("energy --wave " + folder + "/supply.txt" + common + " --current source"),
                             &output) == 0, output);
    check::near(check::figure(output, "energy_pj_per_bit"), 0.07175, 1e-4, "(2 mA + 50 uA) * 0.7 V / 20 Gb/s");
    check::near(check::figure(output, "supply_current_ma"), 2.0, 1e-6, "source current negated");
    check::expect(check::run(command("energy --wave " + folder + "/swapped.txt" + common), &output) == 0, output);
    check::near(check::figure(output, "energy_pj_per_bit"), 0.07175, 1e-4, "supply current by default");
    refused("energy --wave " + folder + "/supply.txt" + common, "a negative supply current");
    refused("energy --wave " + folder + "/swapped.txt" + common + " --current source", "a positive source current");
    refused("energy --wave " + folder + "/swapped.txt" + common + " --current sink", "an unknown convention");
}

TEST_CASE(gauss_and_gray_outputs)
{
    std::string first, second;
    check::run(command("gauss --seed 11 --sigma 7.07e-3 --count 1000"), &first);
    check::run(command("gauss --seed 11 --sigma 7.07e-3 --count 1000"), &second);
    check::expect(first == second, "fixed seed repeats");
    std::istringstream in(first);
    double sum = 0, squares = 0;
    int count = 0;
    for (double value; in >> value; ++count) {
        sum += value;
        squares += value * value;
    }
    check::near(count, 1000, 0, "count");
    check::near(std::sqrt(squares / count - std::pow(sum / count, 2)), 7.07e-3, 0.5e-3, "sigma");

    std::string output;
    check::run(command("gray --code 21"), &output);
    check::expect(output == "011111\n", "gray of 21 is 011111, got " + output);
    check::expect(check::run(command("gray --check"), &output) == 0, "gray check passes");
    check::near(check::figure(output, "gray_errors"), 0, 0, "no gray errors");
}

TEST_CASE(number_parsing_accepts_denormals_and_refuses_junk)
{
    check::near(miyori::parse_number("5.43472210e-323", "x"), 0, 1e-300, "denormal from ngspice");
    bool refused_text = false, refused_overflow = false;
    try {
        miyori::parse_number("1.0e-12x", "x");
    } catch (const miyori::Failure&) {
        refused_text = true;
    }
    try {
        miyori::parse_number("1e999", "x");
    } catch (const miyori::Failure&) {
        refused_overflow = true;
    }
    check::expect(refused_text && refused_overflow, "junk and overflow refused");
}

TEST_CASE(words_then_compare_through_files)
{
    // 12 words of PRBS-7 on the demux outputs, launched on the falling clk_word edge
    const std::string folder = check::scratch("words");
    miyori::Prbs7 prbs(miyori::prbs7_state_from_seed(4));
    std::vector<int> bits;
    std::ostringstream sent, wave;
    for (int n = 0; n < 192; ++n) {
        bits.push_back(prbs.next());
        sent << n << " " << bits.back() << " " << 1e-9 + n * 50e-12 << "\n";
    }
    wave << "time v(clk_word)";
    for (int k = 0; k < 16; ++k)
        wave << " v(data" << k << ")";
    wave << "\n";
    for (int i = 0; i <= 12 * 80; ++i) {
        const double t = i * 10e-12;
        const double phase = std::fmod(t + 1e-15, 800e-12);
        const double clock = phase >= 400e-12 ? 0.7 : 0.0;
        const int word = std::min(11, int((t + 1e-15) / 800e-12));
        wave << t << " " << clock;
        for (int k = 0; k < 16; ++k)
            wave << " " << 0.7 * bits[16 * word + k];
        wave << "\n";
    }
    check::write_file(folder + "/sent.bits", sent.str());
    check::write_file(folder + "/wave.txt", wave.str());

    std::string output;
    check::expect(check::run(command("words --wave " + folder + "/wave.txt --vdd 0.7 --out " + folder + "/received.txt"),
                             &output) == 0, "words ran: " + output);
    check::expect(check::read_file(folder + "/received.txt").size() == 12 * 17, "12 lines of 16 bits");
    check::expect(check::run(command("compare --sent " + folder + "/sent.bits --received " + folder + "/received.txt"),
                             &output) == 0, "compare ran: " + output);
    check::near(check::figure(output, "prbs_errors"), 0, 0, "words in order");
    check::near(check::figure(output, "prbs_bits"), 127, 0, "bits compared");
}
