// stands in for the stock vlnggen shim, which handles ports of up to 32 bits only.
// vlnggen lists the ports in inputs.h, outputs.h and inouts.h as VL_DATA(size, name, msb, lsb[, words]).

#include <cstddef>
#include <cstdint>
#include <vector>

#include "verilated.h"
#include "Vlng.h"

#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

namespace {

struct Cosim {
    VerilatedContext context;
    Vlng *top;
    std::vector<unsigned char> previous;
};

template <typename Word>
bool read_bit(const Word &word, unsigned bit) {
    return ((word >> bit) & 1U) != 0;
}

template <std::size_t Words>
bool read_bit(const VlWide<Words> &word, unsigned bit) {
    return ((word[bit / 32] >> (bit % 32)) & 1U) != 0;
}

template <typename Word>
void write_bit(Word &word, unsigned bit, bool value) {
    const Word mask = static_cast<Word>(static_cast<Word>(1) << bit);
    word = value ? static_cast<Word>(word | mask) : static_cast<Word>(word & ~mask);
}

template <std::size_t Words>
void write_bit(VlWide<Words> &word, unsigned bit, bool value) {
    const EData mask = static_cast<EData>(1) << (bit % 32);
    if (value)
        word[bit / 32] |= mask;
    else
        word[bit / 32] &= ~mask;
}

#define VL_DATA(size, name, msb, lsb, ...) +((msb) - (lsb) + 1)
const unsigned input_count = 0
#include "inputs.h"
    ;
const unsigned output_count = 0
#include "outputs.h"
    ;
const unsigned inout_count = 0
#include "inouts.h"
    ;
#undef VL_DATA

static_assert(inout_count == 0, "inout ports are not supported");

// pin 0 of each port is its most significant bit, as in the stock shim
void accept_input(struct co_info *info, unsigned index, Digital_t *value) {
    Cosim *cosim = static_cast<Cosim *>(info->handle);
    Vlng *top = cosim->top;

    if (value->state == UNKNOWN)
        return;
    const bool bit = value->state == ONE;

#define VL_DATA(size, name, msb, lsb, ...)                                  \
    if (index < static_cast<unsigned>((msb) - (lsb) + 1)) {                 \
        write_bit(top->name, static_cast<unsigned>(msb) - index, bit);      \
        return;                                                             \
    }                                                                       \
    index -= static_cast<unsigned>((msb) - (lsb) + 1);
#include "inputs.h"
#undef VL_DATA
}

void step(struct co_info *info) {
    static Digital_t out_value = {ZERO, STRONG};
    Cosim *cosim = static_cast<Cosim *>(info->handle);
    Vlng *top = cosim->top;
    unsigned index = 0;

    top->eval();

#define VL_DATA(size, name, msb, lsb, ...)                                  \
    for (int bit = (msb); bit >= (lsb); --bit, ++index) {                   \
        const unsigned char level = read_bit(top->name, bit) ? 1 : 0;       \
        if (level != cosim->previous[index]) {                              \
            cosim->previous[index] = level;                                 \
            out_value.state = level ? ONE : ZERO;                           \
            (*info->out_fn)(info, index, &out_value);                       \
        }                                                                   \
    }
#include "outputs.h"
#undef VL_DATA
}

void cleanup(struct co_info *info) {
    Cosim *cosim = static_cast<Cosim *>(info->handle);
    if (cosim == nullptr)
        return;
    cosim->top->final();
    delete cosim->top;
    delete cosim;
    info->handle = nullptr;
}

}  // namespace

extern "C" void Cosim_setup(struct co_info *info) {
    Cosim *cosim = new Cosim;

    // the context must outlive the model, so it is owned here and freed in cleanup
    cosim->top = new Vlng{&cosim->context};
    cosim->previous.assign(output_count, 0);

    info->handle = cosim;
    info->step = step;
    info->cleanup = cleanup;
    info->in_fn = accept_input;
    info->in_count = input_count;
    info->out_count = output_count;
    info->inout_count = 0;
    info->method = After_input;
}
