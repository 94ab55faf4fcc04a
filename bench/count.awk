function fail(message) {
    print "count: " message > "/dev/stderr"
    failed = 1
    exit 1
}

function numeric(text) {
    return text ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/
}

function crossing(a, b, ta, tb, level) {
    return ta + (level - a) * (tb - ta) / (b - a)
}

BEGIN {
    if (!numeric(vdd) || vdd <= 0) fail("vdd is not given")
    if (!numeric(cycles) || cycles < 1) fail("cycles is not given")
    groups = split(ratios, ratio, " ")
    if (groups < 1) fail("no ratios given")
    for (g = 1; g <= groups; g++) if (!numeric(ratio[g]) || ratio[g] < 1) fail("ratio " ratio[g] " is not a number")
    h = 0.5 * vdd
}

NR == 1 {
    if ($1 != "time" || NF < 4) fail("no header with time, clock, div and rst in " FILENAME)
    next
}

{
    if (NF < 4) fail("short line " NR " in " FILENAME)
    for (i = 1; i <= 4; i++) if (!numeric($i)) fail("no number in line " NR " of " FILENAME)
    t = $1 + 0
    if (NR > 2) {
        if (t <= pt) fail("time does not increase at line " NR)
        if (pc < h && $2 >= h) clock[clocks++] = crossing(pc, $2, pt, t, h)
        if (pd < h && $3 >= h) div[divs++] = crossing(pd, $3, pt, t, h)
        if (pr >= h && $4 < h) release[releases++] = crossing(pr, $4, pt, t, h)
        if (pr < h && $4 >= h) hold[holds++] = crossing(pr, $4, pt, t, h)
    }
    pt = t; pc = $2; pd = $3; pr = $4
}

END {
    if (failed) exit 1
    if (NR < 3) fail("no data in " FILENAME)
    if (releases != groups) fail(releases " releases of rst for " groups " ratios")
    if (clocks < 2) fail("no clock")
    period = (clock[clocks - 1] - clock[0]) / (clocks - 1)
    errors = 0
    for (g = 1; g <= groups; g++) {
        start = release[g - 1]
        stop = pt
        for (k = 0; k < holds; k++) if (hold[k] > start && hold[k] < stop) stop = hold[k]
        n = ratio[g]

        # divided edges after the release, within the ratio's window
        m = 0
        for (k = 0; k < divs; k++) if (div[k] > start && div[k] < stop) edge[m++] = div[k]
        wrong = 0
        for (j = 0; j < cycles; j++) {
            if (j + 1 >= m) { wrong++; continue }
            count = 0
            for (k = 0; k < clocks; k++)
                if (clock[k] > edge[j] - 0.5 * period && clock[k] <= edge[j + 1] - 0.5 * period) count++
            if (count != n) wrong++
        }
        printf "ratio %d: %d divided edges, %d wrong cycles\n", n, m, wrong
        errors += wrong
    }
    printf "count_errors = %d\n", errors
}
