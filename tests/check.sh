#!/usr/bin/env bash
set -u
cd "$(dirname "$0")/.."

passed=0
failed=0

step() {
  local name=$1
  shift
  echo "== $name"
  TIMEFORMAT="time: $name: %R s wall, %U s user, %S s sys"
  if time "$@"; then
    passed=$((passed + 1))
    echo "ok: $name"
  else
    failed=$((failed + 1))
    echo "failed: $name"
  fi
}

step build make all
step unit-tests ctest --test-dir build/model --no-tests=error --output-on-failure
step logic-tests make rtl-tests
step logic-power-tests bash bench/logic_power/test.sh
step loop-figures-tests bash tests/loop_figures.sh
step loop-harness-tests bash tests/loop_harness_rows.sh
step replay-deck-tests bash tests/replay_deck.sh
step characterisation-tests bash bench/characterise_tests.sh
step phases-bench-tests bash tests/phases_bench.sh

# every configuration, whole
for config in signoff/*.toml; do
  case $config in *.limits.toml) continue ;; esac
  step "signoff run $config" signoff run "$config"
done

echo "== open items (signoff/pending)"
cat signoff/pending

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
