#!/usr/bin/env bash
# every step runs even after a failure, so the log shows them all; the exit status is the worst
set -u
cd "$(dirname "$0")/.."
status=0
python=build/venv/bin/python
logs=build/ci
declare -A jobs=()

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

# a job runs steps in the background with its own log, which is printed whole when the job is collected; its
# exit status is the worst of its steps
background() {
    local job=$1
    shift
    ( status=0; "$@"; echo "== end of job $job"; exit $status ) > "$logs/$job.log" 2>&1 &
    jobs[$job]=$!
}

collect() {
    local job result
    for job in "$@"; do
        wait "${jobs[$job]}"
        result=$?
        cat "$logs/$job.log"
        [ $result -eq 0 ] || { echo "== job $job: exit $result"; status=1; }
        unset "jobs[$job]"
    done
}

# the jobs that have ended, so that their logs stand near the time they ended
collect_ended() {
    local job
    for job in "${!jobs[@]}"; do
        grep -qx "== end of job $job" "$logs/$job.log" 2>/dev/null && collect "$job"
    done
}

tracked_files() {
    git status --porcelain --untracked-files=no && git diff --binary HEAD | sha256sum
}
tracked_at_start=$(tracked_files 2>/dev/null)

for tool in ngspice stdbuf sta yosys signoff; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool"; status=1; }
done
rm -rf "$logs"
mkdir -p "$logs"

declare -A corners=()
count=0
for kit in sky130 sg13g2; do
    corners[$kit]=$($python -m kozeff.kits $kit) && [ -n "${corners[$kit]}" ] \
        || { echo "no corners of kit $kit"; status=1; corners[$kit]=""; }
    set -- ${corners[$kit]}
    [ $# -le $count ] || count=$#
done
corner_at() {
    local list=(${corners[$1]})
    echo "${list[$2]:-}"
}

# CI builds every cell at every corner from the committed characterisation plan with a fixed sample of cell
# centres; make libraries refines every cell. The two kits' builds and reference runs of a corner go side by side, each with the full count of ngspice
# sessions (WORKERS, else the cores). A session waits on its build's Python process between runs, so one build
# alone keeps only about half of the cores busy
checks_without_simulation() {
    for kit in sky130 sg13g2; do
        step "Yosys maps onto the $kit library" $python -m kozeff map --kit $kit
        step "OpenSTA reads the $kit nets" $python -m kozeff read-nets --kit $kit
        step "OpenSTA reads the $kit coupled groups" $python -m kozeff read-groups --kit $kit
    done
}

# the libraries come first, because the tests read them and every later step reads its own
for ((index = 0; index < count; index++)); do
    built=()
    for kit in sky130 sg13g2; do
        corner=$(corner_at $kit $index)
        [ -n "$corner" ] || continue
        background "library-$kit-$corner" step "driver library of $kit $corner from the plan" \
            $python -m kozeff library --kit $kit --corner $corner --from-plan
        built+=("library-$kit-$corner")
    done
    collect "${built[@]}"
    # the CCS check runs its few long second runs nearly one at a time, so it goes beside the later steps
    for kit in sky130 sg13g2; do
        corner=$(corner_at $kit $index)
        [ -n "$corner" ] || continue
        if [ $index -eq 0 ]; then
            background "ccs-$kit-$corner" step "CCS data of $kit $corner" \
                $python -m kozeff ccs --kit $kit --corner $corner
        else
            # every vector against the tables, and the second ngspice runs for CI's sample of drivers
            sample=$($python -m kozeff.kits $kit $corner) || { echo "no CI sample of $kit $corner"; status=1; continue; }
            background "ccs-$kit-$corner" step "CCS data of $kit $corner, second runs of $sample" \
                $python -m kozeff ccs --kit $kit --corner $corner --cells $sample
        fi
    done
    if [ $index -eq 0 ]; then
        background reads checks_without_simulation
    fi
done
# some tests read a later corner's library, so they start once every library is built
background unit-tests step "unit tests over the workers" scripts/unit_tests.sh

# the gate's reference on every held-out net and the named tuning nets at the first corner, with the held-out RLC
# lines and their twins under the kit's strongest buffer, and on CI's sample of cells and held-out nets at the
# later ones; the physical one on a fixed sample of the first corner. make reference runs all. The
# stage check of a corner follows its reference run, and signoff follows the first corner's, which its faults read
first_corner_steps() {
    local kit=$1 corner=$2
    step "stage model of $kit $corner" $python -m kozeff stage --kit $kit --corner $corner --shipped --ci-sample
    step "stage histograms of $kit" $python -m kozeff histograms --kit $kit --corner $corner
    step "OpenSTA beside the reference of $kit" $python -m kozeff opensta --kit $kit --corner $corner --splits heldout
    step "three-stage path of $kit" $python -m kozeff path --kit $kit --corner $corner
}
# the held-out coupled groups with the kit table's victim drivers and aggressor slews, their models and gate, and
# OpenSTA beside them; make reference and make stage run every group, every victim driver and the skew sweep
coupled_steps() {
    local kit=$1 corner=$2
    step "coupled reference of $kit $corner, CI sample" \
        $python -m kozeff crosstalk --kit $kit --corner $corner --ci-sample
    step "crosstalk models and gate of $kit $corner, CI sample" \
        $python -m kozeff coupled --kit $kit --corner $corner --ci-sample
    step "OpenSTA beside the held-out coupled groups of $kit" \
        $python -m kozeff coupled-sta --kit $kit --corner $corner --splits heldout
}
signoff_steps() {
    local kit=$1
    step "signoff $kit" signoff run signoff/$kit.toml
    $python -c 'import json, sys; print("figures:", json.load(open(sys.argv[1]))["figures"])' \
        "build/signoff/$kit/report.json" || status=1
}
for ((index = 0; index < count; index++)); do
    ran=()
    for kit in sky130 sg13g2; do
        corner=$(corner_at $kit $index)
        [ -n "$corner" ] || continue
        # the physical reference runs at the first corner only; make reference runs it at every corner
        physical=sample
        [ $index -eq 0 ] || physical=none
        background "reference-$kit-$corner" step "reference runs of $kit $corner" \
            $python -m kozeff reference --kit $kit --corner $corner --ci-sample --physical $physical
        ran+=("reference-$kit-$corner")
    done
    collect "${ran[@]}"
    for kit in sky130 sg13g2; do
        corner=$(corner_at $kit $index)
        [ -n "$corner" ] || continue
        if [ $index -eq 0 ]; then
            background "first-corner-$kit" first_corner_steps $kit $corner
            background "signoff-$kit" signoff_steps $kit
            background "coupled-$kit" coupled_steps $kit $corner
        else
            background "stage-$kit-$corner" step "stage model of $kit $corner, CI sample" \
                $python -m kozeff stage --kit $kit --corner $corner --shipped --ci-sample
        fi
    done
    collect_ended
done
for kit in sky130 sg13g2; do
    step "moment metrics of $kit" $python -m kozeff metrics --kit $kit --splits heldout --slews middle
    collect_ended
done

# the last step of make data, on the gate sample that the steps above left in build: the CSV files read back by
# pandas, every reference SDF read by OpenSTA, and the annotated probes against the table
for kit in sky130 sg13g2; do
    [ -z "${jobs[first-corner-$kit]:-}" ] || collect "first-corner-$kit"
    [ -z "${jobs[coupled-$kit]:-}" ] || collect "coupled-$kit"
    step "data set of $kit" $python -m kozeff data --kit $kit
done
collect "${!jobs[@]}"
step "open items" make --no-print-directory pending

# no step may write a tracked file, since the data set's provenance reads the work tree and the manual's tables
# are written only by the --doc runs of make. In a clean clone the status must stay empty; a work tree with edits
# must keep them as they were
tracked_files_unchanged() {
    local now
    now=$(tracked_files) || { echo "not a git checkout, so the tracked files cannot be compared"; return 1; }
    [ "$now" = "$tracked_at_start" ] && return 0
    echo "tracked files changed by the steps above (status and digest of the changes, before and after):"
    diff <(echo "$tracked_at_start") <(echo "$now")
    return 1
}
step "tracked files unchanged" tracked_files_unchanged

exit $status
