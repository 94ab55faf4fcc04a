$1 ~ /^X/ && /cap_mim/ { plate_node[$3] = $2 }

$1 ~ /^C/ {
    value = $4
    scale = value ~ /f$/ ? 1 : value ~ /p$/ ? 1000 : value ~ /a$/ ? 0.001 : 1e15
    sub(/[fpa]$/, "", value)
    value *= scale
    cap[$2, $3] += value
    cap[$3, $2] += value
    nets[$2]
    nets[$3]
}

END {
    split("p0 p1 p2 p3 p4 p5 p6 p7", ring, " ")
    for (i = 1; i <= 8; i++) {
        node = ring[i]
        ground[node] = cap[node, "vss"]
        for (other in nets) if (other != node) total[node] += cap[node, other]
        if (i == 1 || ground[node] < ground_min) ground_min = ground[node]
        if (i == 1 || ground[node] > ground_max) ground_max = ground[node]
        if (i == 1 || total[node] < total_min) total_min = total[node]
        if (i == 1 || total[node] > total_max) total_max = total[node]
    }
    for (plate in plate_node) plates[plate_node[plate]] += cap[plate, "vss"]
    printf "node  to vss fF  in all fF  plates to vss fF\n"
    for (i = 1; i <= 8; i++) {
        node = ring[i]
        printf "%-4s  %9.2f  %9.2f  %16.2f\n", node, ground[node], total[node], plates[node]
    }
    split("vn vp", controls, " ")
    for (i = 1; i <= 2; i++) {
        node = controls[i]
        sum = 0
        for (other in nets) if (other != node) sum += cap[node, other]
        printf "%-4s  %9.2f  %9.2f\n", node, cap[node, "vss"], sum
    }
    printf "spread: %.2f fF to vss, %.2f fF in all (limit %.1f)\n", ground_max - ground_min, total_max - total_min, limit
    if (ground_max - ground_min > limit || total_max - total_min > limit) exit 1
}
