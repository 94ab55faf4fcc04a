#!/bin/bash
set -euo pipefail

root=$PWD
fail() { echo "model: $*" >&2; exit 1; }
[ -n "${SIGNOFF_DIR:-}" ] || fail "SIGNOFF_DIR is not set"
model=$root/build/model/magvane_model
[ -x "$model" ] || fail "$model is missing, build model/ first"
params=$SIGNOFF_DIR/params.toml

bash "$root/bench/characterise.sh" --noise "$params" || fail "characterisation failed"

# the tracking families and the cold starts share no result, so each takes a core of its own
output=$SIGNOFF_DIR/model.txt
errors=$SIGNOFF_DIR/model_errors.txt
tracking_status=0
starts_status=0
"$model" figures "$params" --families tracking > "$output.tracking" 2> "$errors.tracking" &
tracking=$!
"$model" figures "$params" --families starts > "$output.starts" 2> "$errors.starts" || starts_status=$?
wait $tracking || tracking_status=$?
cat "$output.tracking" "$output.starts" > "$output"
cat "$errors.tracking" "$errors.starts" > "$errors"
cat "$errors" >&2
grep -E '^[a-z][a-z0-9_]* = [-+]?[0-9.]+([eE][-+]?[0-9]+)?$' "$output" || fail "the model printed no figures"

# a group that could not be measured prints no figure, so its row fails while the others are judged
for part in tracking starts; do
    status=${part}_status
    if [ "${!status}" -ne 0 ]; then
        [ "${!status}" -eq 1 ] && grep -q ' not measured: ' "$errors.$part" \
            || fail "the model's $part families failed with ${!status} (see $errors)"
    fi
done
rm -f "$output.tracking" "$output.starts" "$errors.tracking" "$errors.starts"
if grep -q ' not measured: ' "$errors"; then
    echo "model: groups not measured: $(grep -c " not measured: " "$errors"), so their figures are not printed" >&2
fi
