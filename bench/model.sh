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
"$model" figures "$params" > "$output" || fail "the model failed (see $output)"
grep -E '^[a-z][a-z0-9_]* = [-+]?[0-9.]+([eE][-+]?[0-9]+)?$' "$output" || fail "the model printed no figures"
