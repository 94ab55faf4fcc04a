#pragma once

#include "params.hpp"

#include <iosfwd>
#include <string>
#include <vector>

namespace magvane {

// the code that the logic set at a reference edge of the transistor run
struct ReplayCode {
    long edge;
    double time;                     // s, in the transistor run
    int fine;
    int band;
};

struct ReplayPoint {
    long edge;
    double time;                     // s, in the replay deck
    int fine;
    double deck_cycles;              // oscillator cycles since the first edge of the deck
    double model_cycles;
    double difference_ps;            // deck ahead of the model, at the deck's first frequency
};

struct Replay {
    double start_hz = 0;             // the deck's frequency at the first code
    std::vector<ReplayPoint> points;
    double largest_ps = 0;           // largest difference, either sign
};

// columns edge time_s fine band, consecutive edges, the first row holding the code before the rest
std::vector<ReplayCode> read_replay_codes(const std::string& path);
// column time_s, rising
std::vector<double> read_edge_times(const std::string& path);

// the model's oscillator driven by the codes, the first held until origin + the first row's time
// less origin, its frequency there scaled to the deck's own read from settle on, and its phase set
// to the deck's at the first row. deck times are the run's times less origin.
Replay replay(const Params& params, const std::vector<ReplayCode>& codes, const std::vector<double>& edges,
              double origin, double settle);

void write_replay_table(std::ostream& output, const Replay& result);

}
