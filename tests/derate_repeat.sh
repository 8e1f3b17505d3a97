#!/bin/sh
# runs the derate bench twice in a row and requires byte-identical derated SDC and SPEFs, so that no derate
# feeds its own fit; ngspice results of the second run come from the cache
set -e
haloop=$1
study=studies/ci-derate.toml
views=build/ci-derate/tt
first=$(mktemp -d)
trap 'rm -rf "$first"' EXIT

"$haloop" bench "$study" -j 2 >"$first/bench.out"
cp -r "$views" "$first/views"
"$haloop" bench "$study" -j 2 >/dev/null

count=0
for file in $(cd "$first/views" && find . -name '*.sdc' -o -name '*.spef' | sort); do
    cmp "$first/views/$file" "$views/$file"
    count=$((count + 1))
done
grep -q 'set_timing_derate' "$views/r/derated.sdc" || { echo "no derate in $views/r/derated.sdc" >&2; exit 1; }
[ "$count" -ge 8 ] || { echo "only $count views to compare" >&2; exit 1; }
echo "$count views written alike by two runs"
