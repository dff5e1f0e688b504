#include "Vlng.h"
#include "verilated.h"

#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

#include <cstdint>

#if !defined(INPUT_BITS) || !defined(OUTPUT_BITS)
#error "INPUT_BITS and OUTPUT_BITS must give the widths of the ports inputs and outputs"
#endif

namespace {

constexpr unsigned input_bits = INPUT_BITS;
constexpr unsigned output_bits = OUTPUT_BITS;

// vlnggen's own shim frees the context when its setup returns while the model goes on using it, which
// aborted closed-loop runs with a double free just after the initial transient solution. here the context
// lives as long as the model
struct Instance {
  VerilatedContext context;
  Vlng model{&context};
  unsigned char previous[output_bits] = {};
};

Instance *instance_of(co_info *info) { return static_cast<Instance *>(info->handle); }

// port bit 0 is the vector's most significant bit, the order of the logic's pins in benches/loop.sp.
// verilator simulates two states, so an unknown input keeps the last value
void accept_input(co_info *info, unsigned int index, Digital_t *value) {
  if (index >= input_bits || value->state == UNKNOWN) return;

  const auto mask = std::uint64_t{1} << (input_bits - 1 - index);
  auto &inputs = instance_of(info)->model.inputs;
  if (value->state == ONE)
    inputs |= mask;
  else
    inputs &= ~mask;
}

void step(co_info *info) {
  Instance *instance = instance_of(info);
  instance->model.eval();

  for (unsigned index = 0; index < output_bits; ++index) {
    const unsigned char bit = (instance->model.outputs >> (output_bits - 1 - index)) & 1;
    if (bit == instance->previous[index]) continue;
    instance->previous[index] = bit;
    Digital_t value = {bit ? ONE : ZERO, STRONG};
    info->out_fn(info, index, &value);
  }
}

void cleanup(co_info *info) {
  delete instance_of(info);
  info->handle = nullptr;
}

}  // namespace

extern "C" void Cosim_setup(co_info *info) {
  Verilated::debug(0);
  info->handle = new Instance;
  info->step = step;
  info->cleanup = cleanup;
  info->in_fn = accept_input;
  info->in_count = input_bits;
  info->out_count = output_bits;
  info->inout_count = 0;

  // verilator does nothing without an input change, so step follows every input
  info->method = After_input;
}
