#include "logic.hpp"

#include "Vobeclk_logic.h"
#include "Vobeclk_logic___024root.h"
#include "verilated.h"

struct Logic::Implementation {
    VerilatedContext context;
    Vobeclk_logic top{&context};
};

Logic::Logic() : implementation_(new Implementation)
{
    Vobeclk_logic& top = implementation_->top;
    top.clk_ref = 0;
    top.rst_n = 0;
    top.eval();
}

Logic::~Logic()
{
    implementation_->top.final();
}

static void apply(Vobeclk_logic& top, const LogicInputs& inputs)
{
    top.rst_n = inputs.rst_n;
    top.tdc_q = inputs.tdc_q;
    top.count_a = inputs.count_a;
    top.count_b = inputs.count_b;
    top.reg_address = inputs.reg_address;
    top.reg_write_data = inputs.reg_write_data;
    top.reg_write = inputs.reg_write;
}

LogicOutputs Logic::rising(const LogicInputs& inputs)
{
    Vobeclk_logic& top = implementation_->top;
    apply(top, inputs);
    top.eval();
    top.clk_ref = 1;
    top.eval();

    LogicOutputs out;
    out.select = top.select;
    out.coarse = top.coarse;
    out.fine = top.fine;
    out.skip_en = top.skip_en;
    out.dither = top.dither;
    out.dco_start = top.dco_start;
    out.lock = top.lock;
    out.read_data = top.reg_read_data;
    return out;
}

void Logic::falling(const LogicInputs& inputs)
{
    Vobeclk_logic& top = implementation_->top;
    apply(top, inputs);
    top.eval();
    top.clk_ref = 0;
    top.eval();
}

double Logic::reference_phase() const
{
    return implementation_->top.rootp->obeclk_logic__DOT__phase / 1048576.0;
}

static uint16_t read_port(Logic& logic, LogicInputs& inputs, int address)
{
    inputs.reg_address = static_cast<uint8_t>(address);
    inputs.reg_write = false;
    logic.rising(inputs);
    logic.falling(inputs);
    uint16_t data = logic.rising(inputs).read_data;
    logic.falling(inputs);
    return data;
}

static ResetValues read_reset_values()
{
    Logic logic;
    LogicInputs inputs;
    for (int cycle = 0; cycle < 6; ++cycle) {
        inputs.rst_n = cycle >= 2;
        logic.rising(inputs);
        logic.falling(inputs);
    }

    ResetValues values;
    values.preset_supply = read_port(logic, inputs, 0x8);
    values.supply = read_port(logic, inputs, 0xE);

    // the page bit alone, so nothing starts
    inputs.reg_address = 0x0;
    inputs.reg_write_data = 0x80;
    inputs.reg_write = true;
    logic.rising(inputs);
    logic.falling(inputs);
    values.weight = read_port(logic, inputs, 0xE);
    return values;
}

const ResetValues& reset_values()
{
    static const ResetValues values = read_reset_values();
    return values;
}

double Logic::integral_fine() const
{
    return implementation_->top.rootp->obeclk_logic__DOT__u_loop_filter__DOT__integral / 65536.0;
}

double Logic::band_step_fine() const
{
    return implementation_->top.rootp->obeclk_logic__DOT__band_step / 256.0;
}

int Logic::band() const
{
    return implementation_->top.rootp->obeclk_logic__DOT__band;
}
