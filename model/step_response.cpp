#include "step_response.hpp"

#include "loop_model.hpp"
#include "oscillator.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <map>
#include <sstream>
#include <stdexcept>

namespace magvane {

namespace {

int proportional_lsb(int gear)
{
    static const int kp[] = {128, 32, 8, 2, 1};
    if (gear < 0 || gear > 4)
        throw std::runtime_error("step: gear " + std::to_string(gear) + " outside 0 to 4");
    return kp[gear];
}

int floor_eighths(int integral)
{
    return static_cast<int>(std::floor(integral / 8.0));
}

}

std::vector<StepRow> step_response(const Params& params, const StepStart& start)
{
    if (start.ratio < 10 || start.ratio > 16)
        throw std::runtime_error("step: ratio " + std::to_string(start.ratio) + " outside 10 to 16");
    if (start.band < 0 || start.band > 31)
        throw std::runtime_error("step: band " + std::to_string(start.band) + " outside 0 to 31");
    if (start.fine < 0 || start.fine > 2047)
        throw std::runtime_error("step: fine " + std::to_string(start.fine) + " outside 0 to 2047");
    if (start.integral < -32768 || start.integral > 32767)
        throw std::runtime_error("step: integral outside 16 bits");
    if (!start.decisions.empty() && static_cast<long>(start.decisions.size()) != start.before)
        throw std::runtime_error("step: " + std::to_string(start.decisions.size()) + " decisions for " +
                                 std::to_string(start.before) + " rows before the step");
    if (start.cycles < 1)
        throw std::runtime_error("step: no cycles to run");
    // the held gear lasts 60 decisions from the first
    if (start.before + start.cycles > 60)
        throw std::runtime_error("step: the held gear ends before the last of " +
                                 std::to_string(start.before + start.cycles) + " cycles");

    // a file read for the step run alone may hold the target band's tuning row and no start
    // table. every band then takes that row, as the logic shows its reset band only before the
    // manual code loads and the oscillator is settled after it, and the bias starts at once.
    Params local = params;
    if (params.tuning.band) {
        if (start.band != *params.tuning.band)
            throw std::runtime_error("step: band " + std::to_string(start.band) + ", but the tuning table holds band " +
                                     std::to_string(*params.tuning.band) + " alone");
        local.tuning.hz.assign(32, params.tuning.hz.front());
        local.tuning.band.reset();
    }
    if (params.bias.time_ns.empty())
        local.bias = {{0}, {1}};

    int kp = proportional_lsb(start.gear);
    int base = start.fine - floor_eighths(start.integral);
    if (start.early)
        base -= *start.early ? -kp : kp;
    double centre = base + start.integral / 8.0;

    LoopOptions options;
    options.noise = false;
    options.seed = 1;
    // the transistor run is noiseless, so its latch takes an edge inside the aperture by its
    // threshold, and the model takes it by the offset, the aperture's centre, not by a coin
    options.aperture_random = false;
    LoopModel model(local, options);
    // the transistor run starts from the operating point, where the bias has fully settled, so
    // the last fraction of the start table (0.9991 at ss) is taken out of the scale
    double target = start.ratio * options.reference_hz;
    if (start.table_scale) {
        if (start.band != params.target.band)
            throw std::runtime_error("step: band " + std::to_string(start.band) + ", but the target table is band " +
                                     std::to_string(params.target.band));
        target = interpolate(params.target.fine, params.target.hz, centre);
    }
    double scale = target / (model.tuning().hz(start.band, centre) * local.bias.fraction.back());
    model.tuning().scale = scale;

    model.reset(4);
    double bias_s = local.bias.time_ns.back() * 1e-9;
    model.run(static_cast<long>(std::ceil(bias_s * options.reference_hz)) + 8);

    std::uint16_t gears = static_cast<std::uint16_t>(start.gear | 1 << 3 | 1 << 8 | 15 << 12);
    model.write_register(Register::gears, gears);
    model.write_register(Register::manual_code, static_cast<std::uint16_t>(start.band << 11 | start.fine));
    model.write_register(Register::control, static_cast<std::uint16_t>(start.ratio | 1 << 5 | 1 << 7));
    if (!model.run_until([](const CycleRecord& record) { return record.div_rst && ((record.status >> 4) & 7) == 1; }, 16))
        throw std::runtime_error("step: the logic did not load the manual code");
    if (model.fine() != start.fine || model.band() != start.band)
        throw std::runtime_error("step: the logic loaded band " + std::to_string(model.band()) + " fine " +
                                 std::to_string(model.fine()));
    model.set_filter_state(base, start.integral);
    model.settle_oscillator();

    // the reference is moved at a divided edge after the release, so that the next comparison
    // sees the start error. that edge is a divided period at the present frequency away. the
    // decision at the edge after the release is the first that the logic takes, so with a pending
    // decision to force there the rows begin a cycle later, at the second divided edge.
    long skip = start.pending ? 1 : 0;
    long first = model.last().cycle + 2 + skip;
    double period = 1 / options.reference_hz;
    double error = start.error_ps.value_or(params.detector.offset_ps) * 1e-12;
    if (!(std::fabs(error) < period / 4))
        throw std::runtime_error("step: a start error beyond a quarter of the reference period");
    long divided = 0;
    model.on_divided_edge([&](double time) {
        if (divided++ != skip)
            return;
        double wanted = time + start.ratio / model.frequency() - error;
        double planned = static_cast<double>(first + 1) * period;
        model.shift_reference(wanted - planned);
    });
    if (start.pending)
        model.force_decision(first - 1, *start.pending);

    // the transistors' threshold moves within the aperture from one place in the divided cycle to
    // the next, so the decisions before the step may be the transistor run's own, and both runs
    // then meet the step with the same codes
    for (std::size_t i = 0; i < start.decisions.size(); ++i)
        model.force_decision(first + static_cast<long>(i), start.decisions[i]);
    model.run(first - model.last().cycle);
    if (divided <= skip)
        throw std::runtime_error("step: too few divided edges after the release");

    long step_cycle = first + start.before;
    model.step_reference(start.step_ps * 1e-12, step_cycle);
    model.run(start.before + start.cycles);

    std::vector<StepRow> rows;
    for (const auto& record : model.records()) {
        if (record.cycle < first || record.cycle >= step_cycle + start.cycles)
            continue;
        if (std::isnan(record.error_ps))
            throw std::runtime_error("step: no divided edge near reference edge " + std::to_string(record.cycle));
        rows.push_back({record.cycle - step_cycle, record.error_ps, record.fine, record.random});
    }
    return rows;
}

void write_step_table(std::ostream& output, const std::vector<StepRow>& rows)
{
    output << "cycle error_ps fine\n";
    for (const auto& row : rows)
        output << row.cycle << ' ' << std::fixed << std::setprecision(3) << row.error_ps << ' ' << row.fine << '\n';
}

std::vector<StepRow> read_step_table(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw std::runtime_error(path + ": cannot be read");
    std::string line;
    if (!std::getline(input, line))
        throw std::runtime_error(path + ": empty");
    std::istringstream header(line);
    std::vector<std::string> names;
    for (std::string name; header >> name;)
        names.push_back(name);
    auto column = [&](const std::string& name) {
        auto it = std::find(names.begin(), names.end(), name);
        if (it == names.end())
            throw std::runtime_error(path + ": no column " + name);
        return static_cast<std::size_t>(it - names.begin());
    };
    std::size_t cycle_column = column("cycle");
    std::size_t error_column = column("error_ps");
    auto fine_it = std::find(names.begin(), names.end(), "fine");

    std::vector<StepRow> rows;
    for (int number = 2; std::getline(input, line); ++number) {
        std::istringstream fields(line);
        std::vector<std::string> values;
        for (std::string value; fields >> value;)
            values.push_back(value);
        if (values.empty())
            continue;
        if (values.size() != names.size())
            throw std::runtime_error(path + ":" + std::to_string(number) + ": " + std::to_string(values.size()) +
                                     " fields, expected " + std::to_string(names.size()));
        auto number_of = [&](std::size_t i) {
            errno = 0;
            char* end = nullptr;
            double value = std::strtod(values[i].c_str(), &end);
            if (*end != '\0' || errno != 0 || !std::isfinite(value))
                throw std::runtime_error(path + ":" + std::to_string(number) + ": " + names[i] + " '" + values[i] +
                                         "' is not a number");
            return value;
        };
        double cycle = number_of(cycle_column);
        if (cycle != std::floor(cycle))
            throw std::runtime_error(path + ":" + std::to_string(number) + ": cycle is not a whole number");
        int fine = fine_it == names.end() ? 0 : static_cast<int>(number_of(static_cast<std::size_t>(fine_it - names.begin())));
        if (!rows.empty() && static_cast<long>(cycle) != rows.back().cycle + 1)
            throw std::runtime_error(path + ":" + std::to_string(number) + ": cycles are not consecutive");
        rows.push_back({static_cast<long>(cycle), number_of(error_column), fine});
    }
    if (rows.empty())
        throw std::runtime_error(path + ": no rows");
    return rows;
}

Response analyse(const std::vector<StepRow>& rows, double step_ps, long last_cycle)
{
    if (step_ps == 0)
        throw std::runtime_error("compare: a step of 0 ps");
    Response response;
    int before = 0;
    for (const auto& row : rows)
        if (row.cycle < 0) {
            response.baseline_ps += row.error_ps;
            ++before;
        }
    if (before < 4)
        throw std::runtime_error("compare: " + std::to_string(before) + " rows before the step, at least 4 needed");
    response.baseline_ps /= before;

    // a later reference makes t_div - t_ref fall by the step, so the overshoot has the step's sign
    double sign = step_ps > 0 ? 1 : -1;
    double band = 0.3 * std::fabs(step_ps);
    long settled = -1;
    bool seen_step = false;
    response.peak_ps = 0;
    for (const auto& row : rows) {
        if (row.cycle < 0 || row.cycle > last_cycle)
            continue;
        seen_step = true;
        double deviation = row.error_ps - response.baseline_ps;
        response.peak_ps = std::max(response.peak_ps, sign * deviation);
        if (std::fabs(deviation) > band)
            settled = -1;
        else if (settled < 0)
            settled = row.cycle;
    }
    if (!seen_step)
        throw std::runtime_error("compare: no rows after the step");
    if (settled < 0 || settled > last_cycle - 4)
        throw std::runtime_error("compare: the error does not settle within 30% of the step by cycle " +
                                 std::to_string(last_cycle - 4));
    response.settling_cycles = settled;
    return response;
}

Comparison compare(const std::vector<StepRow>& model, const std::vector<StepRow>& transistor, double step_ps)
{
    long last = std::min(model.back().cycle, transistor.back().cycle);
    Comparison result;
    auto named = [&](const std::vector<StepRow>& rows, const std::string& name) {
        try {
            return analyse(rows, step_ps, last);
        } catch (const std::runtime_error& error) {
            throw std::runtime_error(name + " response: " + error.what());
        }
    };
    result.model = named(model, "model");
    result.transistor = named(transistor, "transistor");
    if (result.transistor.settling_cycles <= 0)
        throw std::runtime_error("compare: the transistor response settles at the step itself");
    if (result.transistor.peak_ps <= 0)
        throw std::runtime_error("compare: the transistor response has no excursion past the baseline");
    result.settling_error_pct = 100.0 * std::fabs(static_cast<double>(result.model.settling_cycles - result.transistor.settling_cycles)) /
                                static_cast<double>(result.transistor.settling_cycles);
    result.peak_error_pct = 100.0 * std::fabs(result.model.peak_ps - result.transistor.peak_ps) / result.transistor.peak_ps;
    return result;
}

}
