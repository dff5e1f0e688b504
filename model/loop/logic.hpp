#pragma once

#include <cstdint>
#include <memory>

struct LogicOutputs {
    uint8_t select = 1;
    uint8_t coarse = 32;
    uint8_t fine = 128;
    uint8_t skip_en = 0;
    uint8_t dither = 0;
    bool dco_start = false;
    bool lock = false;
    uint16_t read_data = 0;
};

struct LogicInputs {
    bool rst_n = false;
    uint8_t tdc_q = 0;
    uint8_t count_a = 0;
    uint8_t count_b = 0;
    uint8_t reg_address = 0;
    uint16_t reg_write_data = 0;
    bool reg_write = false;
};

// register values after reset, read through the register port of a fresh Verilated logic, so the model follows
// the RTL's reset codes
struct ResetValues {
    int preset_supply = 0;
    int supply = 0; // the LMS accumulator's code, which the skip modulator runs until the first enable
    int weight = 0; // dither weight in use, Q8.8 in 1/4096 of a period
};

const ResetValues& reset_values();

// the Verilated obeclk_logic, the product RTL
class Logic {
public:
    Logic();
    ~Logic();
    Logic(const Logic&) = delete;
    Logic& operator=(const Logic&) = delete;

    LogicOutputs rising(const LogicInputs& inputs);
    void falling(const LogicInputs& inputs);

    // the phase accumulator's register in cycles, read from inside the Verilated model, so renaming it in the
    // RTL stops the build here
    double reference_phase() const;
    // the loop filter's integral and the band step in fine codes, read the same way for the drift trace
    double integral_fine() const;
    double band_step_fine() const;
    int band() const;

private:
    struct Implementation;
    std::unique_ptr<Implementation> implementation_;
};
