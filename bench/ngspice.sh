# ngspice as a co-process, for bench scripts that define fail before sourcing this file

ngspice_log=
ngspice_pid=
ngspice_in=
ngspice_out=

ngspice_start() {
    local deck=$1
    ngspice_log=$2
    [ -f "$deck" ] || fail "ngspice: no deck $deck"
    [ -n "$ngspice_log" ] || fail "ngspice: no log given"
    command -v ngspice > /dev/null || fail "ngspice is not installed"
    : >> "$ngspice_log"
    coproc NGSPICE { cd "$(dirname "$deck")" && exec stdbuf -oL -eL ngspice -p "$(basename "$deck")" 2>&1; }
    ngspice_pid=$NGSPICE_PID

    # bash drops NGSPICE once the process ends, which would fail a late read under set -u
    exec {ngspice_in}>&"${NGSPICE[1]}" {ngspice_out}<&"${NGSPICE[0]}"
    ngspice_send "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
}

# send commands and wait for their marker, failing on any simulator error
ngspice_send() {
    local line
    [ -n "$ngspice_pid" ] || fail "ngspice: not started"
    printf '%s\n' "$@" "echo @@ready@@" >&"$ngspice_in" || fail "ngspice ended early (see $ngspice_log)"
    while IFS= read -r line <&"$ngspice_out"; do
        echo "$line" >> "$ngspice_log"
        [ "$line" = "@@ready@@" ] && return 0
        if echo "$line" | grep -Eqi '^(error|fatal)|timestep too small|aborted|singular matrix|no such vector|is not available'; then
            fail "ngspice: $line (see $ngspice_log)"
        fi
    done
    fail "ngspice ended early (see $ngspice_log)"
}

ngspice_stop() {
    local status=0 line
    [ -n "$ngspice_pid" ] || fail "ngspice: not started"
    printf 'quit\n' >&"$ngspice_in"
    while IFS= read -r line <&"$ngspice_out"; do
        echo "$line" >> "$ngspice_log"
    done
    wait "$ngspice_pid" || status=$?
    exec {ngspice_in}>&- {ngspice_out}<&-
    ngspice_pid=
    [ "$status" = 0 ] || fail "ngspice exited with status $status (see $ngspice_log)"
}
