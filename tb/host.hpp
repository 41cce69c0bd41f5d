// ============================================================================
// host.hpp   rx_logic clocked around the link model
// ============================================================================
#pragma once

#include <array>
#include <cstdint>
#include <functional>
#include <memory>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

#include "host_measure.hpp"
#include "link.hpp"

class Vrx_logic;

namespace host {

// ----------------------------------------------------------------------------
// Register map
// ----------------------------------------------------------------------------

enum Register : int {
    CTRL        = 0x00,
    STATUS      = 0x01,
    CAUSE       = 0x02,
    STEP        = 0x03,
    PI_CODE     = 0x04,
    TRIM        = 0x08,
    DAC         = 0x10,
    H1          = 0x18,
    MIN_WIDTH   = 0x19,
    WORDS_LOG2  = 0x1A,
    TIMEOUT     = 0x1B,
    GAIN_CTRL   = 0x1C,
    GAIN_LIMIT  = 0x1D,
    GAIN_CODE   = 0x1E,
    GAIN_STEPS  = 0x1F,
    SCAN_CODE   = 0x20,
    SCAN_THRESH = 0x21,
    SCAN_CTRL   = 0x22,
    SCAN_ERR_LO = 0x23,
    SCAN_ERR_HI = 0x24,
    PRBS_ERR_LO = 0x25,
    PRBS_ERR_HI = 0x26,
    PRBS_CTRL   = 0x27,
    GAIN_HEIGHT = 0x28,
};

// GAIN_CTRL bit that holds the code in bits 2:0 for training
constexpr int gain_hold_bit = 1 << 3;
constexpr int gain_codes = 8;

// GAIN_HEIGHT of a window that reached an end of the sweep
constexpr int gain_height_full = 63;

enum Status : int {
    STATUS_DONE      = 1 << 0,
    STATUS_FAIL      = 1 << 1,
    STATUS_BUSY      = 1 << 2,
    STATUS_SCAN_BUSY = 1 << 3,
    STATUS_SATURATED = 1 << 4,
};

// slicer order of the registers, the fit and the fail cause
extern const std::array<const char*, 8> slicer_names;
int slicer_index(const std::string& name);

constexpr double word_period_ns = 0.8;

// mean DAC step of the eight slicers, for scans in mV
inline double mean_step_mv(const miyori::LinkFit& fit)
{
    double sum = 0;
    for (const auto& slicer : fit.slicers)
        sum += slicer.step_mv;
    return sum / fit.slicers.size();
}

inline int signed_byte(int value) { return value >= 128 ? value - 256 : value; }

// the logic broke its own interface or a cycle cap ran out
struct LogicError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// ----------------------------------------------------------------------------
// Harness
// ----------------------------------------------------------------------------

struct Outcome {
    bool done = false;
    bool fail = false;
    bool capped = false;
    int cause = 0;
    int cause_index = 0;
    long cycles = 0;    // from the release of rst_n
};

// hook of training, called before the first edge and after every edge
using WordWatch = std::function<void(long cycles)>;

struct ScanPoint {
    long errors = 0;
    bool saturated = false;
};

class Host {
public:
    Host(const miyori::LinkFit& fit, std::uint64_t seed, bool input_signal = true);
    ~Host();
    Host(const Host&) = delete;
    Host& operator=(const Host&) = delete;

    miyori::LinkModel& model() { return *model_; }

    // clocking and registers
    void tick();
    void run(long cycles);
    void reset(int cycles = 4);
    int read(int address);
    void write(int address, int value);
    long read16(int low_address);

    // training and scans
    Outcome train(long cap, const WordWatch& watch = nullptr);
    Outcome wait_training(long cap, const WordWatch& watch = nullptr);
    ScanPoint scan(int code, int threshold_steps, long cap = 100000);

    // data override, empty for the model's decisions
    void force_data(std::optional<std::uint16_t> data) { forced_ = data; }

    // interpolator pins after the last edge
    unsigned enables(int phase) const;
    bool select_i(int phase) const;
    bool select_q(int phase) const;

    // gain code that gain_sel applies to the model
    int gain_code() const { return gain_code_; }

    // interface checks since construction
    long non_thermometer() const { return pins_.non_thermometer(); }
    long multi_bit_steps() const { return pins_.multi_bit_steps(); }
    long phase_offset_errors() const { return pins_.phase_offset_errors(); }
    long gain_select_errors() const { return gain_select_errors_; }

    // own PRBS-7 count of the decisions, as the logic's checker counts
    long prbs_errors() const { return prbs_.errors(); }
    void clear_prbs_errors() { prbs_.clear(); }

private:
    void follow_gain();

    std::unique_ptr<Vrx_logic> top_;
    std::unique_ptr<miyori::LinkModel> model_;
    std::optional<std::uint16_t> forced_;
    bool checking_ = false;
    PinCheck pins_;
    int gain_code_ = 3;
    long gain_select_errors_ = 0;    // cycles out of reset with gain_sel not one-hot
    PrbsCount prbs_;
};

}  // namespace host
