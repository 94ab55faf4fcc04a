#!/bin/bash
set -euo pipefail

root=$PWD
fail() { echo "model: $*" >&2; exit 1; }
[ -n "${SIGNOFF_DIR:-}" ] || fail "SIGNOFF_DIR is not set"
model=$root/build/model/magvane_model
[ -x "$model" ] || fail "$model is missing, build model/ first"
params=$SIGNOFF_DIR/params.toml

bash "$root/bench/characterise.sh" --noise "$params" || fail "characterisation failed"

output=$SIGNOFF_DIR/model.txt
errors=$SIGNOFF_DIR/model_errors.txt
status=0
"$model" figures "$params" > "$output" 2> "$errors" || status=$?
cat "$errors" >&2
grep -E '^[a-z][a-z0-9_]* = [-+]?[0-9.]+([eE][-+]?[0-9]+)?$' "$output" || fail "the model printed no figures"

# a group that could not be measured prints no figure, so its row fails while the others are judged
if [ $status -ne 0 ]; then
    [ $status -eq 1 ] && grep -q ' not measured: ' "$errors" || fail "the model failed with $status (see $errors)"
    echo "model: groups not measured: $(grep -c " not measured: " "$errors"), so their figures are not printed" >&2
fi
