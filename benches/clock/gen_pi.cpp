// ============================================================================
// gen_pi.cpp   phase interpolator netlist generator
// ============================================================================
// Run from the project root:
//   g++ -std=c++17 -O2 -Wall -Wextra -o build/bin/gen_pi benches/clock/gen_pi.cpp
//   build/bin/gen_pi > spice/pi.sp

#include <cstdarg>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <memory>
#include <set>
#include <string>
#include <vector>

namespace {

std::vector<std::string> lines;
std::vector<std::string> nets;

std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));

std::string format(const char* pattern, ...)
{
    char text[512];
    va_list args;
    va_start(args, pattern);
    std::vsnprintf(text, sizeof text, pattern, args);
    va_end(args);
    return text;
}

// ----------------------------------------------------------------------------
// Devices and nets
// ----------------------------------------------------------------------------

void device(const std::string& name, const std::string& drain, const std::string& gate, const std::string& source,
            char kind, int fins, const std::string& why)
{
    const char* model = kind == 'n' ? "nmos_lvt" : "pmos_lvt";
    const char* bulk = kind == 'n' ? "vss" : "vdd";
    lines.push_back(format("N%-14s %-10s %-10s %-10s %s %s nfin=%d l=20n   $ %s", name.c_str(), drain.c_str(),
                           gate.c_str(), source.c_str(), bulk, model, fins, why.c_str()));
}

std::string net(const std::string& name)
{
    for (const auto& n : nets)
        if (n == name) return n;
    nets.push_back(name);
    return nets.back();
}

void inverter(const std::string& name, const std::string& in, const std::string& out, int fins,
              const std::string& why)
{
    device(name + "p", net(out), in, "vdd", 'p', fins, why);
    device(name + "n", out, in, "vss", 'n', fins, why);
}

void title(const std::string& text)
{
    lines.push_back("");
    lines.push_back("* " + std::string(76, '-'));
    lines.push_back("* " + text);
    lines.push_back("* " + std::string(76, '-'));
}

void label(const std::string& text)
{
    lines.push_back("");
    lines.push_back("* " + text);
}

// ----------------------------------------------------------------------------
// TSPC flip-flop of dff.sp and a two-rail xor
// ----------------------------------------------------------------------------

void tspc(const std::string& prefix, const std::string& d, const std::string& clock, const std::string& q,
          const std::string& why)
{
    std::string n1 = net(prefix + "_n1"), x = net(prefix + "_x"), y = net(prefix + "_y");
    std::string n2 = net(prefix + "_n2"), n3 = net(prefix + "_n3"), qb = net(prefix + "_qb");
    const std::string same = "as in the dff cell";
    device(prefix + "p1", n1, d, "vdd", 'p', 2, same);
    device(prefix + "p2", x, clock, n1, 'p', 2, same);
    device(prefix + "n3", x, d, "vss", 'n', 1, same);
    device(prefix + "p4", y, clock, "vdd", 'p', 1, same);
    device(prefix + "n5", y, x, n2, 'n', 2, same);
    device(prefix + "n6", n2, clock, "vss", 'n', 2, same);
    device(prefix + "p7", qb, y, "vdd", 'p', 2, same);
    device(prefix + "n8", qb, clock, n3, 'n', 1, same);
    device(prefix + "n9", n3, y, "vss", 'n', 1, same);
    device(prefix + "p10", net(q), qb, "vdd", 'p', 1, why);
    device(prefix + "n11", q, qb, "vss", 'n', 1, why);
}

// y = a xor b from both polarities of each input
void exclusive_or(const std::string& name, const std::string& a, const std::string& a_bar, const std::string& b,
                  const std::string& b_bar, const std::string& y, const std::string& why)
{
    std::string up1 = net(name + "_u1"), up2 = net(name + "_u2");
    std::string down1 = net(name + "_d1"), down2 = net(name + "_d2");
    device(name + "p1", up1, a_bar, "vdd", 'p', 1, why);
    device(name + "p2", net(y), b, up1, 'p', 1, why);
    device(name + "p3", up2, a, "vdd", 'p', 1, why);
    device(name + "p4", y, b_bar, up2, 'p', 1, why);
    device(name + "n1", down1, a, "vss", 'n', 1, why);
    device(name + "n2", y, b, down1, 'n', 1, why);
    device(name + "n3", down2, a_bar, "vss", 'n', 1, why);
    device(name + "n4", y, b_bar, down2, 'n', 1, why);
}

// ----------------------------------------------------------------------------
// Complex gate y = not E, E a chain of and/or over literals
// ----------------------------------------------------------------------------

struct Expression {
    enum Kind { literal, both, either } kind;
    std::string name;
    std::shared_ptr<Expression> left, right;
};

using ExpressionPointer = std::shared_ptr<Expression>;

ExpressionPointer literal(const std::string& name)
{
    return std::make_shared<Expression>(Expression{Expression::literal, name, nullptr, nullptr});
}

ExpressionPointer combine(Expression::Kind kind, ExpressionPointer left, ExpressionPointer right)
{
    return std::make_shared<Expression>(Expression{kind, "", left, right});
}

int counter = 0;

void network(const std::string& name, const Expression& e, const std::string& top, const std::string& bottom,
             char kind)
{
    if (e.kind == Expression::literal) {
        ++counter;
        device(name + kind + std::to_string(counter), top, e.name, bottom, kind, 1,
               "1 fin: static between code steps");
        return;
    }
    bool series = (e.kind == Expression::both) == (kind == 'n');
    if (series) {
        ++counter;
        std::string middle = net(name + "_" + kind + std::to_string(counter));
        network(name, *e.left, top, middle, kind);
        network(name, *e.right, middle, bottom, kind);
    } else {
        network(name, *e.left, top, bottom, kind);
        network(name, *e.right, top, bottom, kind);
    }
}

void complex_gate(const std::string& name, const Expression& e, const std::string& y)
{
    counter = 0;
    net(y);
    network(name, e, y, "vss", 'n');
    network(name, e, "vdd", y, 'p');
}

// F + q0 > i, as (b3 b2 b1 b0 q0) >= 2i + 1
ExpressionPointer greater_or_equal(int i)
{
    ExpressionPointer e = literal("q0");
    const char* bits[] = {"b0", "b1", "b2", "b3"};
    for (int k = 0; k < 4; ++k)
        e = combine((i >> k) & 1 ? Expression::both : Expression::either, literal(bits[k]), e);
    return e;
}

void replace_all(std::string& text, const std::string& from, const std::string& to)
{
    for (auto at = text.find(from); at != std::string::npos; at = text.find(from, at + to.size()))
        text.replace(at, from.size(), to);
}

// ----------------------------------------------------------------------------
// Netlist
// ----------------------------------------------------------------------------

void build(double mix_capacitance, int cell)
{
    title("Quadrant select");
    label("ci from ck0 or ck180 by qi, cq from ck90 or ck270 by qq");
    struct Select {
        const char* signal;
        const char* source;
        bool on_high;
    };
    for (const Select& s : {Select{"ci", "ck0", false}, Select{"ci", "ck180", true}, Select{"cq", "ck90", false},
                            Select{"cq", "ck270", true}}) {
        std::string select = std::string(s.signal) == "ci" ? "qi" : "qq";
        std::string gate_n = s.on_high ? select : select + "b";
        std::string gate_p = s.on_high ? select + "b" : select;
        std::string source = s.source;
        device("tg_" + source + "n", net(s.signal), gate_n, source, 'n', 2,
               "2 fins: about 4 ps of RC into the 16 mixer gates");
        device("tg_" + source + "p", s.signal, gate_p, source, 'p', 2,
               "2 fins: as the nmos, keeps the mixer edge symmetric");
    }

    title("Mixer");
    label("cell k takes cq while wk is high, ci while low");
    std::string fins = std::to_string(cell) + " fin: ";
    for (int k = 0; k < 16; ++k) {
        std::string w = "w" + std::to_string(k), w_bar = w + "b";
        struct Side {
            const char* side;
            const char* input;
            std::string enable_n, enable_p;
        };
        for (const Side& s : {Side{"i", "ci", w_bar, w}, Side{"q", "cq", w, w_bar}}) {
            std::string cell_name = "m" + std::to_string(k) + s.side;
            std::string up = net(cell_name + "_u"), down = net(cell_name + "_d");
            std::string device_name = "mx" + std::to_string(k) + s.side;
            device(device_name + "p1", up, s.input, "vdd", 'p', cell, fins + "one sixteenth of the mixing current");
            device(device_name + "p2", net("mix"), s.enable_p, up, 'p', cell, fins + "same current as the input device");
            device(device_name + "n2", "mix", s.enable_n, down, 'n', cell, fins + "same current as the input device");
            device(device_name + "n1", down, s.input, "vss", 'n', cell, fins + "one sixteenth of the mixing current");
        }
    }
    lines.push_back(format("Cmix       mix vss {%gf*cscale}   $ slows the mixing node so that both inputs' currents add",
                           mix_capacitance));

    title("Output buffer");
    inverter("ob1", "mix", "o1", 2, "2 fins: small load on the slow mixing node");
    inverter("ob2", "o1", "o2", 4, "4 fins: fanout 2, with the register clock driver");
    inverter("ob3", "o2", "out", 10, "10 fins: about 10 to 20 fF of slicer clocks and wire");
    inverter("rck", "o2", "rclk", 6, "6 fins: 24 register clocks, about 9 fF");

    title("Code register");
    for (int k = 0; k < 6; ++k) {
        std::string n = std::to_string(k);
        tspc("ra" + n, "g" + n, "rclk", "r" + n, "1 fin: drives the decode only");
    }
    for (int k = 0; k < 6; ++k) {
        std::string n = std::to_string(k);
        inverter("ri" + n, "r" + n, "r" + n + "b", 1, "1 fin: static between code steps");
    }

    title("Decode");
    label("q0 = r5 xor r4, and F = binary of the Gray bits r3..r0");
    const std::string static_gate = "1 fin: static between code steps";
    exclusive_or("xq0", "r5", "r5b", "r4", "r4b", "q0", static_gate);
    exclusive_or("xb2", "r3", "r3b", "r2", "r2b", "b2", static_gate);
    exclusive_or("xb2b", "r3", "r3b", "r2b", "r2", "b2b", static_gate);
    exclusive_or("xp10", "r1", "r1b", "r0", "r0b", "p10", static_gate);
    exclusive_or("xp10b", "r1", "r1b", "r0b", "r0", "p10b", static_gate);
    exclusive_or("xb1", "b2", "b2b", "r1", "r1b", "b1", static_gate);
    exclusive_or("xb0", "b2", "b2b", "p10", "p10b", "b0", static_gate);
    lines.push_back("* b3 is r3 and needs no gate");
    label("cell k is on cq when F + q0 > k, as (b3 b2 b1 b0 q0) >= 2k + 1");
    for (int k = 0; k < 16; ++k)
        complex_gate("dc" + std::to_string(k) + "_", *greater_or_equal(k), "v" + std::to_string(k) + "b");

    // the b3 literal is wired to r3
    for (auto& line : lines)
        if (!line.empty() && line[0] == 'N') replace_all(line, " b3 ", " r3 ");

    title("Weight register");
    for (int k = 0; k < 16; ++k) {
        std::string n = std::to_string(k);
        tspc("rw" + n + "_", "v" + n + "b", "rclk", "w" + n + "b", "1 fin: enable inverter and two mixer gates");
    }
    tspc("rqi", "r4", "rclk", "qi", "1 fin: two transmission gates and an inverter");
    tspc("rqq", "r5", "rclk", "qq", "1 fin: two transmission gates and an inverter");
    for (int k = 0; k < 16; ++k) {
        std::string n = std::to_string(k);
        inverter("wi" + n, "w" + n + "b", "w" + n, 1, "1 fin: two mixer enable gates");
    }
    inverter("qii", "qi", "qib", 1, "1 fin: two transmission gates");
    inverter("qqi", "qq", "qqb", 1, "1 fin: two transmission gates");

    title("Wire loads");
    std::set<std::string> ports = {"ck0", "ck90", "ck180", "ck270", "out", "vdd", "vss"};
    for (int k = 0; k < 6; ++k) ports.insert("g" + std::to_string(k));
    for (const auto& n : nets)
        if (!ports.count(n)) lines.push_back(format("Cw_%-12s %-12s vss {cwire*wirefactor}", n.c_str(), n.c_str()));
}

const char* head =
    "* ============================================================================\n"
    "* pi.sp   quadrant-select, 16-step thermometer phase interpolator\n"
    "* ============================================================================\n"
    "* Generated by benches/clock/gen_pi.cpp. Edit the generator, not this file,\n"
    "* and regenerate from the project root with\n"
    "*   g++ -std=c++17 -O2 -Wall -Wextra -o build/bin/gen_pi benches/clock/gen_pi.cpp\n"
    "*   build/bin/gen_pi > spice/pi.sp\n"
    "*\n"
    "* The Gray code is taken by the first register on the interpolator's own\n"
    "* output, decoded, and the decoded weights are held by the second register\n"
    "* on the same edge. The mixer enables then change together, midway between\n"
    "* two transitions of the mixing node, and never pass through a decode\n"
    "* hazard. A step of one moves one cell, or switches the quadrant input whose\n"
    "* weight is zero.\n"
    "* Register flip-flops are the cell of dff.sp, inlined because pi is a leaf.\n"
    "\n"
    ".subckt pi ck0 ck90 ck180 ck270 g0 g1 g2 g3 g4 g5 out vdd vss";

bool parse_option(const std::string& text, double& value)
{
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return !text.empty() && end == text.c_str() + text.size() && value > 0;
}

}  // namespace

int main(int argc, char** argv)
{
    double mix_capacitance = 8.0;
    double cell = 1;
    for (int i = 1; i < argc; i += 2) {
        std::string option = argv[i];
        bool ok = i + 1 < argc;
        if (ok && option == "--cmix")
            ok = parse_option(argv[i + 1], mix_capacitance);
        else if (ok && option == "--cell")
            ok = parse_option(argv[i + 1], cell) && cell == static_cast<int>(cell);
        else
            ok = false;
        if (!ok) {
            std::cerr << "usage: gen_pi [--cmix FF] [--cell FINS] > pi.sp\n";
            return 2;
        }
    }

    build(mix_capacitance, static_cast<int>(cell));
    std::cout << head << "\n";
    for (const auto& line : lines) std::cout << line << "\n";
    std::cout << "\n.ends pi\n";

    int devices = 0;
    for (const auto& line : lines) devices += !line.empty() && line[0] == 'N';
    std::cerr << "devices " << devices << " nets " << nets.size() << "\n";
    return std::cout ? 0 : 1;
}
