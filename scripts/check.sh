#!/usr/bin/env bash
# every step runs even after a failure, so the log shows them all; the exit status is the worst
set -u
cd "$(dirname "$0")/.."
status=0

step() {
    local name=$1
    shift
    local started=$SECONDS
    echo "== $name"
    "$@"
    local result=$?
    echo "== $name: exit $result, $((SECONDS - started)) s"
    [ $result -eq 0 ] || status=1
    return $result
}

for tool in ngspice stdbuf sta yosys signoff; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool"; status=1; }
done

step "unit tests" make --no-print-directory test
step "driver libraries" make --no-print-directory libraries
step "signoff sky130" signoff run signoff/sky130.toml
step "signoff sg13g2" signoff run signoff/sg13g2.toml
step "open items" make --no-print-directory pending

exit $status
