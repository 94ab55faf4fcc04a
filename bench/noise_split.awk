# first file: the .noise table of the dac and bias run (names, then a row at the offset and one at fm_high)
# second file: the group table from phase_noise contributions (source low high, in Hz^2/Hz)
# prints the group table with high replaced by white + flicker * offset / fm_high, both taken at the offset

function fail(message) {
    print "noise_split: " message > "/dev/stderr"
    failed = 1
    exit 1
}

BEGIN {
    count = split(groups, entries, " ")
    if (count == 0 || !(offset > 0) || !(fm_high > offset) || !(scale > 0))
        fail("needs groups, offset, fm_high and scale")
    for (i = 1; i <= count; i++) {
        split(entries[i], pair, "=")
        path[pair[1]] = pair[2]
        flicker[pair[1]] = 0
        parts[pair[1]] = 0
    }
}

FNR == NR && FNR == 1 {
    for (c = 1; c <= NF; c++)
        if (!($c in column))
            column[$c] = c
    if (!("frequency" in column))
        fail("no frequency column in the noise table")
    next
}

FNR == NR && FNR == 2 {
    if ($column["frequency"] == "" || ($column["frequency"] - offset) ^ 2 > (1e-6 * offset) ^ 2)
        fail("the noise table's first row is not at the offset")
    for (name in column) {
        if (name !~ /^onoise[._].*[._]1overf$/)
            continue
        for (group in path)
            if (index(name, path[group]) > 0) {
                flicker[group] += $column[name] * scale
                parts[group]++
            }
    }
    rows = 1
    next
}

FNR == NR { next }

FNR == 1 {
    if (rows != 1)
        fail("the noise table has no row at the offset")
    if ($1 != "source" || $2 != "low" || $3 != "high")
        fail("the group table has no header")
    print
    next
}

{
    if (NF != 3 || !($1 in path))
        fail("unexpected group row: " $0)
    if (parts[$1] == 0)
        fail("no flicker parts for group " $1)
    white = $2 - flicker[$1]
    if (white < -1e-6 * $2)
        fail("flicker above the total for group " $1)
    if (white < 0)
        white = 0
    printf "%s %.9g %.9g\n", $1, $2, white + flicker[$1] * offset / fm_high
    done[$1] = 1
}

END {
    if (failed)
        exit 1
    for (group in path)
        if (!(group in done))
            fail("no row for group " group)
}
