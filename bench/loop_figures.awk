# usage: awk -f loop_figures.awk -v figure=NAME [-v option=value ...] FILE...
#
#   window   phase table; first, last: peak to peak of error_ps over those cycles
#   locked   logic table; first, last: cycles with lock high
#   state    phase table; last: settled, swinging or drifting over the last cycles, with
#            the mean shift from the window before and both peak-to-peak values
#   count    wrdata of v(ref) v(div) v(out0); threshold, ratio, first, last: reference
#            cycles without exactly one divided edge after ratio oscillator edges, with
#            cycles numbered from 0 by reference edge
#   edges    wrdata of v(ref) v(div); threshold, first, last: one line a reference cycle,
#            the cycle and the rising edges of div from its reference edge to the next
#   signs    phase table, then logic table; offset, aperture, first, last: decisions
#            outside the aperture whose code change two edges later enlarges the error
#   settle   remaining fraction against time_ns, one pair a line: weight, fast and slow
#            time constants (ns) of the two-exponential fit
#   code     fine code and frequency, one pair a line, codes ascending; target: the code
#            nearest the target by linear interpolation between the codes either side,
#            with output=exact that code to a thousandth, with output=slope the frequency
#            step per code between those two codes, with output=start the held gear's start
#            at that code: the code rounded and the integrator in eighths of an lsb
#   power    wrdata of i(vdd); from, to, vdd: mean power drawn from vdd in mW
#
# every figure fails (exit 1, message on stderr) on a missing column, an unparsed
# value or a missing cycle.

function stop(message) {
    print "loop_figures: " message > "/dev/stderr"
    failed = 1
    exit 1
}

function number(text, what) {
    if (text !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/)
        stop(what " is not a number: '" text "'")
    return text + 0
}

function need(name, value) {
    if (value == "")
        stop("figure " figure " needs -v " name "=...")
    return number(value, name)
}

function column(name,    i) {
    for (i = 1; i <= NF; i++)
        if ($i == name)
            return i
    stop(FILENAME ": no column " name)
}

BEGIN {
    if (figure !~ /^(window|locked|state|count|edges|signs|settle|code|power)$/)
        stop("unknown figure '" figure "'")
    if (figure == "window" || figure == "locked" || figure == "count" || figure == "edges" || figure == "signs") {
        first = need("first", first)
        last = need("last", last)
        if (last < first)
            stop("last lies before first")
    }
    if (figure == "state")
        last = need("last", last)
    if (figure == "count" || figure == "edges")
        threshold = need("threshold", threshold)
    if (figure == "count")
        ratio = need("ratio", ratio)
    if (figure == "signs") {
        offset = need("offset", offset)
        aperture = need("aperture", aperture)
    }
    if (figure == "code") {
        target = need("target", target)
        if (output !~ /^(|exact|slope|start)$/)
            stop("unknown output '" output "'")
    }
    if (figure == "power") {
        from = need("from", from)
        to = need("to", to)
        supply = need("vdd", vdd)
        if (!(to > from))
            stop("to must lie after from")
    }
}

# tables with a header line
FNR == 1 && figure != "settle" && figure != "code" {
    file_index++
    if (figure == "window" || figure == "state" || (figure == "signs" && file_index == 1)) {
        cycle_column = column("cycle")
        error_column = column("error_ps")
    } else if (figure == "locked" || figure == "signs") {
        edge_column = column("edge")
        lock_column = figure == "locked" ? column("lock") : 0
        early_column = figure == "signs" ? column("early") : 0
        fine_column = figure == "signs" ? column("fine") : 0
    } else if (figure == "power") {
        time_column = column("time")
        current_column = column("i(vdd)")
    } else {
        time_column = column("time")
        ref_column = column("v(ref)")
        div_column = column("v(div)")
        out_column = figure == "count" ? column("v(out0)") : 0
    }
    next
}

NF == 0 { next }

(figure == "window" || figure == "state" || (figure == "signs" && file_index == 1)) {
    k = number($cycle_column, "cycle")
    error[k] = number($error_column, "error_ps")
    if (rows++ == 0 || k > largest)
        largest = k
    next
}

figure == "locked" {
    k = number($edge_column, "edge")
    lock[k] = number($lock_column, "lock")
    next
}

figure == "signs" {
    k = number($edge_column, "edge")
    early[k] = number($early_column, "early")
    fine[k] = number($fine_column, "fine")
    next
}

# rising crossings, linearly interpolated
figure == "count" || figure == "edges" {
    t = number($time_column, "time")
    r = number($ref_column, "v(ref)")
    d = number($div_column, "v(div)")
    o = out_column ? number($out_column, "v(out0)") : 0
    if (samples++) {
        if (last_r < threshold && r >= threshold)
            ref_edge[++ref_count] = last_t + (threshold - last_r) / (r - last_r) * (t - last_t)
        if (last_d < threshold && d >= threshold)
            div_edge[++div_count] = last_t + (threshold - last_d) / (d - last_d) * (t - last_t)
        if (last_o < threshold && o >= threshold)
            out_edge[++out_count] = last_t + (threshold - last_o) / (o - last_o) * (t - last_t)
    }
    last_t = t; last_r = r; last_d = d; last_o = o
    next
}

# trapezoidal mean over the window, with ngspice's sign for current into the source
figure == "power" {
    t = number($time_column, "time")
    current = number($current_column, "i(vdd)")
    if (t >= from && t <= to) {
        if (inside++)
            charge += (last_current + current) / 2 * (t - last_t)
        else
            window_start = t
        window_end = t
        last_t = t
        last_current = current
    }
    next
}

figure == "code" {
    if (NF != 2)
        stop("code needs two values a line, got '" $0 "'")
    codes++
    code[codes] = number($1, "code")
    hertz[codes] = number($2, "frequency")
    if (codes > 1 && code[codes] <= code[codes - 1])
        stop("codes are not ascending")
    next
}

figure == "settle" {
    if (NF != 2)
        stop("settle needs two values a line, got '" $0 "'")
    pairs++
    settle_time[pairs] = number($1, "time_ns")
    settle_remaining[pairs] = number($2, "remaining")
    next
}

function fit_error(weight, fast, slow,    i, e, sum) {
    sum = 0
    for (i = 1; i <= pairs; i++) {
        e = weight * exp(-settle_time[i] / fast) + (1 - weight) * exp(-settle_time[i] / slow) - settle_remaining[i]
        sum += e * e
    }
    return sum
}

function window_pp(from, to,    k, low, high) {
    for (k = from; k <= to; k++) {
        if (!(k in error))
            stop("no phase error at cycle " k)
        if (k == from || error[k] < low) low = error[k]
        if (k == from || error[k] > high) high = error[k]
    }
    return high - low
}

function window_mean(from, to,    k, sum) {
    sum = 0
    for (k = from; k <= to; k++) {
        if (!(k in error))
            stop("no phase error at cycle " k)
        sum += error[k]
    }
    return sum / (to - from + 1)
}

END {
    if (failed)
        exit 1

    if (figure == "window") {
        printf "%.3f\n", window_pp(first, last)
    }

    else if (figure == "locked") {
        count = 0
        for (k = first; k <= last; k++) {
            if (!(k in lock))
                stop("no logic row at edge " k)
            count += lock[k] == 1
        }
        print count
    }

    # drifting: the mean moved by more than a quarter of the last window's peak to peak. a
    # limit cycle of 10 to 12 cycles moves a 16-cycle mean by an eighth of its peak to peak at
    # most, so two windows of it differ by a quarter at most.
    # swinging: the window before was over half as wide again, so the last may be a crest.
    else if (figure == "state") {
        if (rows == 0)
            stop("empty phase table")
        from = largest - last + 1
        pp = window_pp(from, largest)
        pp_before = window_pp(from - last, from - 1)
        shift = window_mean(from, largest) - window_mean(from - last, from - 1)
        state = "settled"
        if (pp_before > 1.5 * pp)
            state = "swinging"
        if ((shift < 0 ? -shift : shift) > pp / 4)
            state = "drifting"
        printf "%s %.3f %.3f %.3f\n", state, shift, pp, pp_before
    }

    else if (figure == "count") {
        if (first < 1)
            stop("count needs first of at least 1")
        if (ref_count < last + 2)
            stop("only " ref_count " reference edges, cycle " last " needs " last + 2)

        # cycle k owns the divided edges nearer to its reference edge than to either neighbour
        errors = 0
        for (k = first; k <= last; k++) {
            start = (ref_edge[k] + ref_edge[k + 1]) / 2
            finish = (ref_edge[k + 1] + ref_edge[k + 2]) / 2
            inside = 0
            for (i = 1; i <= div_count; i++)
                if (div_edge[i] >= start && div_edge[i] < finish) {
                    inside++
                    found = i
                }
            good = inside == 1 && found > 1
            if (good) {
                edges = 0
                for (i = 1; i <= out_count; i++)
                    if (out_edge[i] > div_edge[found - 1] && out_edge[i] <= div_edge[found])
                        edges++
                good = edges == ratio
            }
            errors += !good
        }
        print errors
    }

    else if (figure == "edges") {
        if (ref_count < last + 2)
            stop("only " ref_count " reference edges, cycle " last " needs " last + 2)
        for (k = first; k <= last; k++) {
            edges = 0
            for (i = 1; i <= div_count; i++)
                edges += div_edge[i] >= ref_edge[k + 1] && div_edge[i] < ref_edge[k + 2]
            print k, edges
        }
    }

    # error_ps is t_div - t_ref, so a late divided edge (positive error beyond the offset)
    # needs a faster oscillator, which a higher fine code gives
    else if (figure == "signs") {
        wrong = 0
        for (k = first; k <= last; k++) {
            if (!(k in error))
                stop("no phase error at cycle " k)
            if (!(k in early) || !((k + 1) in fine) || !((k + 2) in fine))
                stop("no logic rows for edges " k " to " k + 2)
            e = error[k] - offset
            if ((e < 0 ? -e : e) <= aperture / 2)
                continue
            change = fine[k + 2] - fine[k + 1]
            if ((e > 0 && change < 0) || (e < 0 && change > 0))
                wrong++
        }
        print wrong
    }

    else if (figure == "power") {
        if (inside < 2 || window_start - from > (to - from) / 100 || to - window_end > (to - from) / 100)
            stop("the waveform does not cover the window")
        printf "%.3f\n", -charge / (window_end - window_start) * supply * 1e3
    }

    else if (figure == "code") {
        for (i = 1; i < codes; i++)
            if ((hertz[i] - target) * (hertz[i + 1] - target) <= 0 && hertz[i + 1] != hertz[i]) {
                value = code[i] + (target - hertz[i]) * (code[i + 1] - code[i]) / (hertz[i + 1] - hertz[i])
                if (output == "exact")
                    printf "%.3f\n", value
                else if (output == "slope")
                    printf "%.6g\n", (hertz[i + 1] - hertz[i]) / (code[i + 1] - code[i])
                # the held gear's code is the loaded code plus floor(I/8) and Kp times the
                # decision, and over its limit cycle floor(I/8) averages (I - 3.5)/8, so the
                # integrator starts at the fraction plus 3.5 eighths
                else if (output == "start")
                    printf "%d %d\n", int(value + 0.5), int(8 * (value - int(value + 0.5)) + 4)
                else
                    printf "%d\n", int(value + 0.5)
                exit
            }
        stop("no two codes bracket the target")
    }

    else if (figure == "settle") {
        if (pairs < 3)
            stop("settle needs at least three points")
        best = -1
        for (i = 0; i <= 60; i++) {
            fast = 0.1 * exp(i * log(10000) / 60)
            for (j = i; j <= 60; j++) {
                slow = 0.1 * exp(j * log(10000) / 60)
                for (w = 0; w <= 40; w++) {
                    value = fit_error(w / 40, fast, slow)
                    if (best < 0 || value < best) {
                        best = value
                        fit_weight = w / 40
                        fit_fast = fast
                        fit_slow = slow
                    }
                }
            }
        }
        printf "%.4f %.4g %.4g\n", fit_weight, fit_fast, fit_slow
    }
}
