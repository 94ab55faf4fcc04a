#pragma once

#include "params.hpp"

#include <iosfwd>
#include <optional>
#include <string>
#include <vector>

namespace magvane {

// the logic's state at the step, as the transistor run reads it
struct StepStart {
    int fine = 0;
    int integral = 0;                // eighths of an LSB
    int gear = 0;
    int band = 0;
    int ratio = 0;
    std::optional<bool> early;       // the decision that set fine, when known
    std::optional<bool> pending;     // the decision at the edge before the first row
    std::optional<double> error_ps;  // at the first row, the detector's offset when not given
    std::vector<bool> decisions;     // taken at the rows before the step, when given, one a row
    bool table_scale = false;        // the target table's own frequency at the centre, not N f_ref
    double step_ps = 0;              // the reference moves later by this much
    long cycles = 0;                 // rows from the step on
    long before = 8;                 // rows before the step
};

struct StepRow {
    long cycle;                      // 0 at the first reference edge after the step
    double error_ps;                 // t_div - t_ref at the detector
    int fine;
    bool in_aperture = false;        // the decision at this edge fell inside the aperture (not in the table)
};

std::vector<StepRow> step_response(const Params& params, const StepStart& start);

void write_step_table(std::ostream& output, const std::vector<StepRow>& rows);
// needs the columns cycle and error_ps, with cycle 0 at the step
std::vector<StepRow> read_step_table(const std::string& path);

struct Response {
    double baseline_ps = 0;          // mean error before the step
    long settling_cycles = 0;        // first cycle after which the error stays within 30% of the step
    double peak_ps = 0;              // largest excursion past the baseline, against the step
};

Response analyse(const std::vector<StepRow>& rows, double step_ps, long last_cycle);

struct Comparison {
    Response model;
    Response transistor;
    double settling_error_pct = 0;
    double peak_error_pct = 0;
};

Comparison compare(const std::vector<StepRow>& model, const std::vector<StepRow>& transistor, double step_ps);

}
