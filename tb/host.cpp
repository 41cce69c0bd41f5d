// ============================================================================
// host.cpp   rx_logic clocked around the link model
// ============================================================================
#include "host.hpp"

#include "Vrx_logic.h"
#include "verilated.h"

namespace host {

const std::array<const char*, 8> slicer_names = {"up0", "dn0", "up1", "dn1", "up2", "dn2", "up3", "dn3"};

int slicer_index(const std::string& name)
{
    for (int index = 0; index < 8; ++index)
        if (name == slicer_names[index])
            return index;
    throw std::invalid_argument("unknown slicer '" + name + "'");
}

// one context for every Host of a thread, so that benches may train on
// several threads
static VerilatedContext& context()
{
    thread_local VerilatedContext shared;
    return shared;
}

Host::Host(const miyori::LinkFit& fit, std::uint64_t seed, bool input_signal)
    : top_(std::make_unique<Vrx_logic>(&context(), "rx_logic")),
      model_(std::make_unique<miyori::LinkModel>(fit, seed, input_signal))
{
    top_->clk_word = 1;
    top_->rst_n = 1;
    top_->reg_we = 0;
    top_->reg_addr = 0;
    top_->reg_wdata = 0;
    top_->data = 0;
    top_->eval();
    gain_code_ = model_->gain_code();
}

Host::~Host()
{
    top_->final();
}

unsigned Host::enables(int phase) const
{
    const std::array<unsigned, 4> enables = {top_->pi_en0, top_->pi_en1, top_->pi_en2, top_->pi_en3};
    return enables.at(phase) & 0xFFFFu;
}

bool Host::select_i(int phase) const { return (top_->pi_qi >> phase) & 1u; }
bool Host::select_q(int phase) const { return (top_->pi_qq >> phase) & 1u; }

// ----------------------------------------------------------------------------
// Clocking
// ----------------------------------------------------------------------------

void Host::tick()
{
    // lane inputs from the outputs of the last edge
    pins_.add({top_->pi_en0, top_->pi_en1, top_->pi_en2, top_->pi_en3}, top_->pi_qi, top_->pi_qq, checking_);

    miyori::LaneInputs inputs;
    inputs.cal_short = top_->cal_short;
    inputs.force_up = top_->force_up;
    inputs.force_dn = top_->force_dn;
    inputs.pi_code = pins_.codes();
    inputs.dac_up = {top_->dac_up0, top_->dac_up1, top_->dac_up2, top_->dac_up3};
    inputs.dac_dn = {top_->dac_dn0, top_->dac_dn1, top_->dac_dn2, top_->dac_dn3};

    // decisions of this word
    const std::array<int, 16> decisions = model_->word(inputs);

    std::uint16_t data = 0;
    for (int position = 0; position < 16; ++position)
        if (decisions[position])
            data |= std::uint16_t(1u << position);
    if (forced_)
        data = *forced_;
    prbs_.add(data);

    // one rising edge
    top_->data = data;
    top_->clk_word = 0;
    top_->eval();
    top_->clk_word = 1;
    top_->eval();
    follow_gain();
}

// The lane takes gain_sel from the edge's flip-flop, so the model takes the
// code before the next word. A pattern that is not one-hot keeps the last code.
void Host::follow_gain()
{
    const unsigned select = top_->gain_sel & 0xFFu;
    if (select == 0 || (select & (select - 1)) != 0) {
        if (checking_)
            ++gain_select_errors_;
        return;
    }
    int code = 0;
    while (!((select >> code) & 1u))
        ++code;
    if (code != gain_code_) {
        gain_code_ = code;
        model_->set_gain_code(code);
    }
}

void Host::run(long cycles)
{
    for (long count = 0; count < cycles; ++count)
        tick();
}

// rst_n is asserted at once and released between two edges
void Host::reset(int cycles)
{
    checking_ = false;
    top_->rst_n = 0;
    top_->eval();
    run(cycles);
    top_->rst_n = 1;
    top_->eval();
    checking_ = true;
}

// ----------------------------------------------------------------------------
// Registers
// ----------------------------------------------------------------------------

int Host::read(int address)
{
    top_->reg_addr = address & 0x3F;
    top_->eval();
    return top_->reg_rdata;
}

void Host::write(int address, int value)
{
    top_->reg_addr = address & 0x3F;
    top_->reg_wdata = value & 0xFF;
    top_->reg_we = 1;
    tick();
    top_->reg_we = 0;
    top_->eval();
}

long Host::read16(int low_address)
{
    return read(low_address) | (read(low_address + 1) << 8);
}

// ----------------------------------------------------------------------------
// Training and scans
// ----------------------------------------------------------------------------

Outcome Host::train(long cap, const WordWatch& watch)
{
    reset();
    return wait_training(cap, watch);
}

// Training must first be seen running, so that done or fail left over from
// an earlier run is never taken for the result of a restart.
Outcome Host::wait_training(long cap, const WordWatch& watch)
{
    Outcome outcome;
    if (watch)
        watch(outcome.cycles);
    bool running = !top_->done && !top_->fail;
    while (!running) {
        if (outcome.cycles >= 16)
            throw LogicError("training did not restart within 16 cycles");
        tick();
        ++outcome.cycles;
        if (watch)
            watch(outcome.cycles);
        running = !top_->done && !top_->fail;
    }
    while (!top_->done && !top_->fail) {
        if (outcome.cycles >= cap) {
            outcome.capped = true;
            return outcome;
        }
        tick();
        ++outcome.cycles;
        if (watch)
            watch(outcome.cycles);
    }
    outcome.done = top_->done;
    outcome.fail = top_->fail;
    const int cause = read(CAUSE);
    outcome.cause = cause & 7;
    outcome.cause_index = (cause >> 4) & 7;
    return outcome;
}

ScanPoint Host::scan(int code, int threshold_steps, long cap)
{
    write(SCAN_CODE, code & 63);
    write(SCAN_THRESH, threshold_steps & 0xFF);
    write(SCAN_CTRL, 1);

    bool seen = false;
    for (long count = 0;; ++count) {
        const int status = read(STATUS);
        if (status & STATUS_SCAN_BUSY)
            seen = true;
        else if (seen)
            break;
        else if (count >= 16)
            throw LogicError("scan busy was never set after SCAN_CTRL");
        if (count >= cap)
            throw LogicError("scan point did not end within " + std::to_string(cap) + " cycles");
        tick();
    }

    ScanPoint point;
    point.saturated = read(STATUS) & STATUS_SATURATED;
    point.errors = read16(SCAN_ERR_LO);
    return point;
}

}  // namespace host
