#!/usr/bin/env bash
# the unit tests in one pytest process per worker (WORKERS, else the cores this run may use); the exit status is
# the worst. The files are dealt out in a fixed order, those with the most ngspice tests first and then by size,
# because the ngspice tests take most of the time
set -u
cd "$(dirname "$0")/.."
# the tests import numpy before kozeff sets one BLAS thread, and some fork workers after it has run
export OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 MKL_NUM_THREADS=1
python=build/venv/bin/python
count=${WORKERS:-$(nproc)}
logs=build/unit-tests
rm -rf "$logs"
mkdir -p "$logs"
mapfile -t files < <(for file in tests/test_*.py; do
    echo "$(grep -c 'mark\.ngspice' "$file") $(stat -c %s "$file") $file"
done | sort -k1,1nr -k2,2nr -k3,3 | cut -d' ' -f3)
[ ${#files[@]} -gt 0 ] || { echo "no test files under tests/"; exit 1; }
[ "$count" -ge 1 ] || { echo "worker count $count is not a count"; exit 1; }
[ "$count" -le ${#files[@]} ] || count=${#files[@]}

declare -a shards pids
for ((index = 0; index < ${#files[@]}; index++)); do
    # dealt back and forth (0 1 1 0 0 1 ...), so no shard always gets the larger of each pair
    round=$((index / count))
    place=$((index % count))
    [ $((round % 2)) -eq 0 ] || place=$((count - 1 - place))
    shards[$place]+=" ${files[$index]}"
done
for ((shard = 0; shard < count; shard++)); do
    $python -m pytest -q -p no:cacheprovider ${shards[$shard]} > "$logs/shard-$shard.log" 2>&1 &
    pids[$shard]=$!
done
status=0
for ((shard = 0; shard < count; shard++)); do
    wait "${pids[$shard]}"
    result=$?
    echo "-- shard $shard of $count:${shards[$shard]}"
    cat "$logs/shard-$shard.log"
    [ $result -eq 0 ] || status=1
done
exit $status
