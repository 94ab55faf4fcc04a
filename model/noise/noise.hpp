#pragma once

#include <cstddef>
#include <map>
#include <string>
#include <vector>

namespace magvane::noise {

// whitespace-separated columns under a header line of names, '#' starts a comment line
class Table {
public:
    static Table read(const std::string& path);
    static Table parse(const std::string& text, const std::string& source);

    std::size_t rows() const { return rows_.size(); }
    const std::vector<std::string>& names() const { return names_; }
    const std::string& text(std::size_t row, const std::string& column) const;
    double number(std::size_t row, const std::string& column) const;

private:
    std::string source_;
    std::vector<std::string> names_;
    std::vector<std::vector<std::string>> rows_;
    std::vector<std::size_t> lines_;

    std::size_t index(const std::string& column) const;
};

struct Kick {
    std::string group;
    double time;
    double charge;
};

// sensitivity is the carrier's phase shift per unit charge injected, in rad/C
struct IsfSample {
    std::string group;
    double phase;
    double sensitivity;
};

struct Crossings {
    std::vector<double> kicked;
    std::vector<double> unkicked;
};

// edges is every crossing (both directions) of one or more ring nodes in the kicked and unkicked runs
// reference holds the rising crossings of one node in the unkicked run, for the period and the phase origin
// guard keeps the readings clear of each kick's own pulse
std::vector<IsfSample> impulse_sensitivity(const std::vector<Crossings>& edges, const std::vector<double>& reference,
                                           const std::vector<Kick>& kicks, double guard);

// adds each sample of the group again half a cycle later, for a node that both halves of a stage drive alike
std::vector<IsfSample> fold_half(std::vector<IsfSample> samples, const std::string& group);

// a noise density given at two frequencies, split into white and 1/f parts, both taken at the offset
// a density that rises toward the high frequency (an off device, whose gate resistance couples through its
// capacitances) has no 1/f part, and its white part is the density at the low frequency
struct Split {
    double white;
    double flicker;
};

struct Frequencies {
    double low;
    double high;
    double offset;
};

Split split(double at_low, double at_high, const Frequencies& frequencies);

// the channel noise of one device over the cycle, as densities at the two frequencies at each phase
struct DeviceCycle {
    std::string source;
    std::string group;
    std::string polarity;
    double length_um;
    double count;
    std::vector<double> phase;
    std::vector<double> at_low;
    std::vector<double> at_high;
};

// L(f) at the offset as plain ratios (1/Hz), before the conversion to dBc/Hz
struct Part {
    std::string source;
    std::string polarity;
    double length_um;
    double thermal;
    double flicker;
};

double isf_at(const std::vector<IsfSample>& isf, const std::string& group, double phase);

// white noise through the rms of the effective ISF, flicker through its mean
Part through_isf(const std::vector<IsfSample>& isf, const DeviceCycle& device, const Frequencies& frequencies);

// frequency noise densities (Hz^2/Hz) at the two frequencies
Part through_frequency(const std::string& source, double at_low, double at_high, const Frequencies& frequencies);

struct Tuning {
    double frequency;
    double vn;
    double vp;
};

// oscillator gain to each control, from a run with each control moved on its own (the other may follow)
struct Gain {
    double vn;
    double vp;
};

Gain control_gain(const Tuning& base, const Tuning& vn_step, const Tuning& vp_step);

// one simulated code for the tuning-dependent equation, whose drive is vn where the NMOS part of a source
// leads and vdd - vp where the PMOS part does
struct CodePoint {
    double frequency;
    double drive;
    double flicker;
};

// the equation's p Vt, fitted by least squares on the log of the flicker at the other simulated codes
double fit_threshold(const CodePoint& reference, const std::vector<CodePoint>& others);

// the dual-inverter equation: flicker scales with the carrier squared and with the inverse square of drive - p Vt
double carry(const CodePoint& reference, double threshold, double frequency, double drive);

double dbc(double ratio);

struct Result {
    std::string code;
    std::string source;
    double thermal_dbc;
    double flicker_dbc;
};

struct Worst {
    std::string code;
    double code_dbc;
    std::string source;
    double source_dbc;
};

// the code with the largest total over its sources, and that code's largest source
Worst worst(const std::vector<Result>& results);

// per-device contributions of an ngspice .noise run (pts_per_summary set), summed by instance path
// a column is a device total unless it extends another column's name
std::map<std::string, std::vector<double>> contributions(const std::vector<std::string>& names,
                                                         const std::vector<std::vector<double>>& columns,
                                                         const std::map<std::string, std::string>& groups);

}
