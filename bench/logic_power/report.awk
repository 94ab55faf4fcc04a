function number(text) {
    return text ~ /^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$/
}

function fail(message) {
    print "logic_power: " message > "/dev/stderr"
    failed = 1
    exit 1
}

/^(Error|Warning)|^\[(ERROR|WARNING)/ { fail("OpenSTA: " $0) }

$1 == "vcd" && NF == 2 { annotated = $2; next }
$1 == "unannotated" && NF == 2 { unannotated = $2; next }

$1 == "Group" && $2 == "Internal" && $3 == "Switching" && $4 == "Leakage" && $5 == "Total" { table = 1; next }

table && /^-+$/ { rules++; next }
table && rules == 0 && $1 == "Power" && $NF == "(Watts)" { next }

table && rules == 1 {
    if (NF != 6 || !number($2) || !number($3) || !number($4) || !number($5))
        fail("unparsed line in the power table: " $0)
    groups[$1] = 1
    next
}

table && rules == 2 && $1 == "Total" {
    if (NF != 6 || !number($2) || !number($3) || !number($4) || !number($5))
        fail("unparsed total line: " $0)
    internal = $2; switching = $3; leakage = $4; total = $5
    have_total = 1
    table = 0
    next
}

END {
    if (failed)
        exit 1
    if (annotated == "" || unannotated == "")
        fail("no activity annotation report")
    if (annotated + 0 == 0 || unannotated + 0 != 0)
        fail(annotated " pins annotated from the vcd and " unannotated " not")
    split("Sequential Combinational Clock Macro Pad", names, " ")
    for (i = 1; i <= 5; i++)
        if (!(names[i] in groups))
            fail("no " names[i] " line in the power table")
    if (!have_total)
        fail("no total line in the power table")
    sum = internal + switching + leakage
    if (total <= 0 || sum - total > 1e-5 * total || total - sum > 1e-5 * total)
        fail("total " total " W is not the sum of its parts")
    printf "logic power: internal %.4f mW, switching %.4f mW, leakage %.3e mW\n",
        internal * 1e3, switching * 1e3, leakage * 1e3 > "/dev/stderr"
    printf "logic_power_mw = %.6f\n", total * 1e3
}
