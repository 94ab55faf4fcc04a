function fail(message) {
    print "response: " message > "/dev/stderr"
    failed = 1
    exit 1
}

function numeric(text) {
    return text ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/
}

# mean of x over the cycles whose middle lies in [from, to], or the value interpolated at the centre
function window(from, to,    k, sum, count, centre) {
    sum = 0
    count = 0
    for (k = 0; k < cycles; k++) {
        if (middle[k] >= from && middle[k] <= to) { sum += x[k]; count++ }
    }
    if (count > 0) return sum / count
    centre = 0.5 * (from + to)
    for (k = 0; k + 1 < cycles; k++) {
        if (middle[k] <= centre && middle[k + 1] >= centre)
            return x[k] + (x[k + 1] - x[k]) * (centre - middle[k]) / (middle[k + 1] - middle[k])
    }
    fail("no cycle near " centre " s")
}

BEGIN {
    if (mode != "step" && mode != "start") fail("mode must be step or start")
    if (!numeric(vdd) || vdd <= 0) fail("vdd is not given")
    middle_level = 0.5 * vdd
    low_level = 0.3 * vdd
    high_level = 0.7 * vdd
    edges = 0
    event = ""
}

NR == 1 {
    if ($1 != "time" || NF < 3) fail("no header with time, signal and event in " FILENAME)
    next
}

{
    if (NF < 3) fail("short line " NR " in " FILENAME)
    for (i = 1; i <= 3; i++) if (!numeric($i)) fail("no number in line " NR " of " FILENAME)
    t = $1 + 0
    v = $2 + 0
    e = $3 + 0
    if (NR > 2) {
        if (t <= previous_t) fail("time does not increase at line " NR)
        if (v < low_level) armed = 1
        if (armed && previous_v < middle_level && v >= middle_level) {
            edge[edges++] = previous_t + (middle_level - previous_v) * (t - previous_t) / (v - previous_v)
            armed = 0
        }
        if (event == "") {
            if (mode == "step" && previous_e < middle_level && e >= middle_level)
                event = previous_t + (middle_level - previous_e) * (t - previous_t) / (e - previous_e)
            if (mode == "start" && previous_e >= middle_level && e < middle_level)
                event = previous_t + (middle_level - previous_e) * (t - previous_t) / (e - previous_e)
        }
    } else if (v < low_level) {
        armed = 1
    }
    previous_t = t
    previous_v = v
    previous_e = e
}

END {
    if (failed) exit 1
    if (NR < 3) fail("no data in " FILENAME)
    if (event == "") fail("no event edge in " FILENAME)
    cycles = edges - 1
    for (k = 0; k < cycles; k++) {
        frequency[k] = 1 / (edge[k + 1] - edge[k])
        middle[k] = 0.5 * (edge[k] + edge[k + 1])
    }

    if (mode == "step") {
        if (!numeric(before) || !numeric(after) || grid == "") fail("step needs before, after and grid")

        # old frequency from the cycles that end before the event, new from the last cycles
        last_before = -1
        for (k = 0; k < cycles; k++) if (edge[k + 1] <= event) last_before = k
        if (last_before + 1 < before) fail("only " last_before + 1 " cycles before the step")
        if (cycles - last_before - 1 < 2 * after) fail("only " cycles - last_before - 1 " cycles after the step")
        old = 0
        for (k = last_before - before + 1; k <= last_before; k++) old += frequency[k] / before
        new = 0
        for (k = cycles - after; k < cycles; k++) new += frequency[k] / after
        if ((new - old) * (new - old) < (1e-4 * old) * (1e-4 * old)) fail("the frequency does not step (" old " to " new " Hz)")
        for (k = 0; k < cycles; k++) x[k] = (frequency[k] - old) / (new - old)

        # the first cycle that has moved 5% places the start of the change inside it
        start = ""
        for (k = last_before + 1; k < cycles && start == ""; k++) {
            if (x[k] >= 0.05) {
                share = x[k] > 1 ? 1 : x[k]
                start = edge[k + 1] - share * (edge[k + 1] - edge[k])
                if (start < edge[k]) start = edge[k]
                if (start < event) start = event
            }
        }
        if (start == "") fail("no change after the step")

        n = split(grid, times, " ")
        line_times = "time_ns = ["
        line_remaining = "remaining = ["
        for (i = 1; i <= n; i++) {
            if (!numeric(times[i])) fail("grid entry " times[i] " is not a number")
            tau = times[i] * 1e-9
            if (tau == 0) {
                value = 1
            } else {
                at = start + tau
                if (at > middle[cycles - after - 1]) fail("the run ends before " times[i] " ns after the step")
                value = 1 - window(at - 0.05 * tau, at + 0.05 * tau)
            }
            line_times = line_times (i > 1 ? ", " : "") times[i]
            line_remaining = line_remaining (i > 1 ? ", " : "") sprintf("%.4f", value)
        }
        printf "delay_ns = %.4f\n", (start - event) * 1e9
        print line_times "]"
        print line_remaining "]"
        printf "step from %.6e to %.6e Hz\n", old, new > "/dev/stderr"
        exit 0
    }

    if (!numeric(settled) || settled <= 0) fail("start needs the settled frequency")
    if (!numeric(spacing) || spacing <= 0) fail("start needs the spacing")
    if (cycles < 1) fail("the oscillator does not start")
    for (k = 0; k < cycles; k++) x[k] = frequency[k] / settled
    line_times = "time_ns = ["
    line_fraction = "fraction = ["
    for (i = 0; ; i++) {
        tau = i * spacing * 1e-9
        at = event + tau
        if (at > middle[cycles - 1]) break
        if (at < edge[0]) value = 0
        else if (at < middle[0]) value = x[0]
        else value = window(at - 0.5 * spacing * 1e-9, at + 0.5 * spacing * 1e-9)
        line_times = line_times (i > 0 ? ", " : "") i * spacing
        line_fraction = line_fraction (i > 0 ? ", " : "") sprintf("%.4f", value)
    }
    if (i < 2) fail("the run ends within " spacing " ns of pd falling")
    print line_times "]"
    print line_fraction "]"
}
