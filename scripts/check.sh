#!/usr/bin/env bash
# ==============================================================================
# check.sh: the stages of make check, each timed and counted
# ==============================================================================
set -u -o pipefail

MAKE=${MAKE:-make}
log=build/check
mkdir -p "$log"
table=()
status=0

# stage NAME COUNT-COMMAND COMMAND...
stage() {
    local name=$1 counter=$2
    shift 2
    local start end rc runs
    echo "=== $name"
    start=$(date +%s)
    "$@" 2>&1 | tee "$log/$name.log"
    rc=${PIPESTATUS[0]}
    end=$(date +%s)
    runs=$(eval "$counter" 2>/dev/null || echo "?")
    table+=("$(printf '%-10s %6d s %8s runs   %s' "$name" $((end - start)) "${runs:-?}" \
        "$([ "$rc" -eq 0 ] && echo ok || echo "FAILED ($rc)")")")
    [ "$rc" -eq 0 ] || status=1
}

stage views   "ls build/gds/*.gds build/spice/*.spice build/lvs/*.cdl | wc -l" \
      $MAKE --no-print-directory views
stage pytest  "grep -oE '[0-9]+ passed' $log/pytest.log | tail -1 | cut -d' ' -f1" \
      $MAKE --no-print-directory test
stage lvs-kit "grep -oE 'kit lvs: [0-9]+ runs' $log/lvs-kit.log | grep -oE '[0-9]+'" \
      $MAKE --no-print-directory lvs-kit
stage density "ls -d build/signoff/cml.sim.dc/spec/dc/*/ | wc -l" \
      $MAKE --no-print-directory density
stage signoff "find build/signoff/cml -name run.log | wc -l" \
      $MAKE --no-print-directory signoff

echo
echo "stage       time        runs   result"
printf '%s\n' "${table[@]}"
exit $status
