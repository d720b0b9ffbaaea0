#!/usr/bin/env bash
# ==================================================================================================
# run.sh  the project's test command (make test)
# ==================================================================================================
set -uo pipefail
cd "$(dirname "$0")/.."
passed=0; failed=0; status=0   # test cases and configurations

# ---- tcltest files -------------------------------------------------------------------------------
for t in tests/*.test; do
  out=$(tclsh "$t" 2>&1); rc=$?
  printf '%s\n' "$out"
  # result line: NAME: N passed, N failed
  line=$(printf '%s\n' "$out" | grep -E '^[A-Za-z_]+: [0-9]+ passed, [0-9]+ failed$' | tail -1)
  if [ -z "$line" ]; then
    echo "test: $t printed no result line (exit $rc)"; failed=$((failed + 1)); status=1; continue
  fi
  p=$(sed -E 's/.*: ([0-9]+) passed.*/\1/' <<<"$line"); f=$(sed -E 's/.* ([0-9]+) failed$/\1/' <<<"$line")
  passed=$((passed + p)); failed=$((failed + f))
  [ "$rc" -eq 0 ] || status=1
done

# ---- signoff run on every configuration ----------------------------------------------------------
for c in signoff/*.toml; do
  case "$c" in *.limits.toml) continue ;; esac
  echo "== signoff run $c"
  signoff run "$c" | tee build/signoff-run.log; rc=${PIPESTATUS[0]}
  verdict=$(tail -1 build/signoff-run.log)
  # SIGNOFF PASS or OPEN with exit 0 passes; anything else fails
  case "$verdict" in
    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ "$rc" -eq 0 ] && passed=$((passed + 1)) || { failed=$((failed + 1)); status=1; } ;;
    *) failed=$((failed + 1)); status=1 ;;
  esac
done

# ---- pending list, totals ------------------------------------------------------------------------
echo "== signoff/pending: open items (rows not met yet, parts not built yet)"
cat signoff/pending
echo "test: $passed passed, $failed failed"
exit $status
