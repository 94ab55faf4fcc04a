#pragma once

#include <cstdint>
#include <memory>

namespace magvane::logic_bench {

// the logic alone, its detector input driven by the bench and div rising once a reference cycle
class DirectLogic {
public:
    DirectLogic();
    ~DirectLogic();
    DirectLogic(const DirectLogic&) = delete;
    DirectLogic& operator=(const DirectLogic&) = delete;

    // rst_n low for four cycles, then the two cycles of the reset synchronizer
    void reset();
    // taken on the rising edge of the next cycle
    void write(int address, std::uint16_t value);
    std::uint16_t read(int address);
    // one reference cycle: rising edge, early and a rising edge of div, falling edge, div low
    void cycle(bool early);

    bool lock();
    bool lol();
    int gear();
    int state();
    // tracking step in use, in sixteenths of an LSB
    int step();

private:
    struct State;
    std::unique_ptr<State> state_;
};

}
