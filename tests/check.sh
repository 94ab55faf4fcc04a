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

step layout make layout

# every configuration, whole and side by side, each printed when all have ended
configs=()
for config in signoff/*.toml; do
  case $config in *.limits.toml) continue ;; esac
  configs+=("$config")
done
mkdir -p build/check
for config in "${configs[@]}"; do
  name=$(basename "$config" .toml)
  rm -f "build/check/$name.count"
  ( passed=0 failed=0
    step "signoff run $config" signoff run "$config"
    echo "$passed $failed" > "build/check/$name.count" ) > "build/check/$name.log" 2>&1 &
done
wait
for config in "${configs[@]}"; do
  name=$(basename "$config" .toml)
  cat "build/check/$name.log"
  if read -r own_passed own_failed < "build/check/$name.count"; then
    passed=$((passed + own_passed))
    failed=$((failed + own_failed))
  else
    echo "failed: signoff run $config left no count"
    failed=$((failed + 1))
  fi
done

echo "== open items (signoff/pending)"
cat signoff/pending

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
