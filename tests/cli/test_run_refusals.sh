#!/bin/sh
# usage: test_run_refusals.sh HALOOP SOURCE_DIR SCRATCH
# haloop run refuses a study of Haloop's own Liberty alone, and a --corner that is not one of the study's, in an
# empty folder with no ngspice on the path: exit status 2, the one message, nothing printed and nothing written
haloop=$1
source_dir=$2
scratch=$3
failed=0

expect() {
    want=$1
    shift
    rm -rf "$scratch"
    mkdir -p "$scratch"
    (cd "$scratch" && PATH=/usr/bin:/bin "$haloop" run "$@" > ../run.out 2> ../run.err)
    status=$?
    got=$(cat "$scratch/../run.err")
    if [ "$status" -ne 2 ] || [ "$got" != "$want" ] || [ -s "$scratch/../run.out" ] || [ -n "$(ls -A "$scratch")" ]; then
        echo "FAIL: haloop run $*: status $status, stderr '$got', stdout '$(cat "$scratch/../run.out")'," \
             "folder '$(ls -A "$scratch")'; expected status 2 and '$want'"
        failed=1
    fi
}

only="$source_dir/tests/cases/cli/only-liberty.toml"
expect "haloop: $only holds only [liberty], which \`haloop characterise $only\` characterises" "$only"

default="$source_dir/studies/default.toml"
for corner in nokit ff lowv; do
    expect "haloop: $default: --corner $corner is not one of the study's corners (tt)" "$default" --corner "$corner"
done

[ "$failed" -eq 0 ] && echo "haloop run refuses both before any run"
exit "$failed"
