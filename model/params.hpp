#pragma once

#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace magvane {

struct ParamsError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct TuningTable {
    std::vector<double> fine;
    std::vector<std::vector<double>> hz;
    // set when hz holds this band's row alone
    std::optional<int> band;
};

struct TargetBand {
    double frequency_hz = 0;
    int band = 0;
    std::vector<double> fine;
    std::vector<double> hz;
};

struct DacResponse {
    double delay_ns = 0;
    std::vector<double> time_ns;
    std::vector<double> remaining;
};

struct Detector {
    double offset_ps = 0;
    double aperture_ps = 0;
    double clk_to_q_ps = 0;
};

struct Divider {
    double delay_ps = 0;
    double high_fraction = 0.5;
};

struct BiasStart {
    std::vector<double> time_ns;
    std::vector<double> fraction;
};

struct NoiseTable {
    double offset_hz = 0;
    std::vector<std::string> sources;
    std::vector<int> band;
    std::vector<int> fine;
    std::vector<double> frequency_hz;
    std::vector<double> vn;
    std::vector<double> vp;
    std::vector<std::vector<double>> thermal_dbc;
    std::vector<std::vector<double>> flicker_dbc;
};

struct Params {
    std::string corner;
    std::string netlist;
    double vdd = 0;
    double temp = 0;
    TuningTable tuning;
    TargetBand target;
    DacResponse dac;
    Detector detector;
    Divider divider;
    BiasStart bias;
    std::optional<NoiseTable> noise;
};

// the tables that a command needs. the step run reads only the target band's tuning row and
// no [bias], so its file may hold that row alone
enum class Reading { whole, step };

// every table and key is required except [noise], which only the figures read, and for the step
// run [bias] and the other bands' tuning rows. a table that is present is checked whole, and a
// failure names the key.
Params load_params(const std::string& path, Reading reading = Reading::whole);

// throws ParamsError naming the first inconsistent key
void validate(const Params& params, Reading reading = Reading::whole);

// the noise table, or ParamsError naming it when the file has none
const NoiseTable& noise_table(const Params& params);

// a linear band table for tests: every band spans fine_span of its mid frequency over the
// fine code, and successive bands step down by band_step, band target_band at mid code
// giving target_hz
Params synthetic_params(double target_hz, int target_band, double fine_span, double band_step);

}
