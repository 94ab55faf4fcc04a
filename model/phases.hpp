#pragma once

#include <cstddef>
#include <map>
#include <string>
#include <vector>

namespace magvane {

// times in seconds, duty as a fraction of the period
struct PhaseFigures {
    double period;
    std::size_t cycles;
    std::vector<double> delay;
    std::vector<double> ideal;
    std::vector<double> duty;
    std::vector<double> rise;
    std::vector<double> fall;
    std::vector<double> gap_error;
    double spacing_error;
    double duty_error;  // largest abs(duty - 0.5) over the outputs
};

// outputs in phase order, each with its name for messages
struct PhaseTrace {
    std::string name;
    const std::vector<double>* value;
};

PhaseFigures measure_phases(const std::vector<double>& time, const std::vector<PhaseTrace>& outputs,
                            double vdd, double from, std::size_t cycles);

void write_phase_figures(std::ostream& output, const PhaseFigures& figures);

struct Spread {
    double mean;
    double sigma;
};

struct GapSpread {
    Spread error;
    double bound;
};

struct PhaseSummary {
    std::size_t samples;
    std::size_t phases;
    std::vector<GapSpread> gaps;
    std::size_t worst_gap;
    double worst_bound;
    std::vector<Spread> delay;
    std::vector<Spread> offset;  // delay less its ideal, sample by sample
    std::vector<Spread> duty;
    std::vector<Spread> rise;
    std::vector<Spread> fall;
    GapSpread duty_error;  // in percent
};

// the figures of one sample, as name = value
using SampleFigures = std::map<std::string, double>;

SampleFigures read_sample_figures(const std::string& path);

PhaseSummary summarise_phases(const std::vector<SampleFigures>& samples, std::size_t phases);

void write_phase_summary(std::ostream& output, const PhaseSummary& summary);

}
