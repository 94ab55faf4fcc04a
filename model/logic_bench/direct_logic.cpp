#include "direct_logic.hpp"

#include "Vlogic_direct.h"
#include "verilated.h"

#include <optional>
#include <utility>

namespace magvane::logic_bench {

struct DirectLogic::State {
    State()
    {
        context.debug(0);
        context.randReset(0);
        top = std::make_unique<Vlogic_direct>(&context, "direct");
        top->ref = 0;
        top->rst_n = 1;
        top->early = 0;
        top->div = 0;
        top->reg_addr = 4;
        top->reg_wdata = 0;
        top->reg_write = 0;
        top->eval();
    }

    void cycle(bool early)
    {
        if (pending) {
            top->reg_addr = static_cast<std::uint8_t>(pending->first);
            top->reg_wdata = pending->second;
            top->reg_write = 1;
            top->eval();
            pending.reset();
        }
        top->ref = 1;
        top->eval();
        top->reg_write = 0;
        top->reg_addr = 4;
        top->early = early;
        top->div = 1;
        top->eval();
        top->ref = 0;
        top->eval();
        top->div = 0;
        top->eval();
    }

    std::uint16_t read(int address)
    {
        top->reg_addr = static_cast<std::uint8_t>(address);
        top->eval();
        std::uint16_t value = top->reg_rdata;
        top->reg_addr = 4;
        top->eval();
        return value;
    }

    VerilatedContext context;
    std::unique_ptr<Vlogic_direct> top;
    std::optional<std::pair<int, std::uint16_t>> pending;
};

DirectLogic::DirectLogic() : state_(std::make_unique<State>()) {}

DirectLogic::~DirectLogic() = default;

void DirectLogic::reset()
{
    auto& s = *state_;
    s.top->rst_n = 0;
    s.top->eval();
    for (int i = 0; i < 4; ++i)
        s.cycle(false);
    s.top->rst_n = 1;
    s.top->eval();
    for (int i = 0; i < 2; ++i)
        s.cycle(false);
}

void DirectLogic::write(int address, std::uint16_t value)
{
    state_->pending = std::make_pair(address, value);
}

std::uint16_t DirectLogic::read(int address) { return state_->read(address); }

void DirectLogic::cycle(bool early) { state_->cycle(early); }

bool DirectLogic::lock() { return state_->top->lock; }
bool DirectLogic::lol() { return state_->top->lol; }
int DirectLogic::gear() { return (read(4) >> 7) & 7; }
int DirectLogic::state() { return (read(4) >> 4) & 7; }
int DirectLogic::step() { return (read(4) >> 10) & 63; }

}
