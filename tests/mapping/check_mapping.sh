#!/bin/sh
# maps tests/cases/mapping/bus4.v on each Liberty given with Yosys, and times the netlist in OpenSTA

root=$(cd "$(dirname "$0")/../.." && pwd)
design=$root/tests/cases/mapping/bus4.v
cells="BUFx10_ASAP7_75t_R NAND2xp5_ASAP7_75t_R"
status=0

if [ $# -eq 0 ]; then
    echo "usage: $0 LIB..." >&2
    exit 2
fi

fail() {
    echo "$name: FAIL $*"
    status=1
}

check() {
    liberty=$1
    name=$(basename "$liberty" .lib)
    folder=build/mapping/$name
    out=$root/$folder
    if [ ! -f "$liberty" ]; then
        fail "missing Liberty $liberty"
        return
    fi
    rm -rf "$out"
    mkdir -p "$out"

    # mapping
    if ! MAPPING_LIBERTY=$liberty MAPPING_DESIGN=$design MAPPING_NETLIST=$out/bus4.v \
        timeout 60 yosys -c "$root/tcl/mapping_yosys.tcl" >"$out/yosys.log" 2>&1; then
        reason=$(grep -E 'ERROR|cannot be used' "$out/yosys.log" | head -n 1)
        fail "yosys: ${reason:-$(tail -n 1 "$out/yosys.log")} ($folder/yosys.log)"
        return
    fi

    # ABC's scorr notes that a design without flip-flops is combinational, which is expected here, so that note
    # alone is let through
    warning=$(grep -i warning "$out/yosys.log" | grep -v -F 'ABC: Warning: The network is combinational' | head -n 1)
    if [ -n "$warning" ]; then
        fail "yosys: $warning"
        return
    fi

    # cell counts
    counts=$(awk '/^  [A-Za-z_][A-Za-z0-9_]* .*\($/ { count[$1]++ } END { for (cell in count) print cell, count[cell] }' \
        "$out/bus4.v" | sort)
    for cell in $cells; do
        if ! echo "$counts" | grep -q "^$cell "; then
            fail "mapped netlist has no $cell"
            return
        fi
    done

    # timing
    if ! MAPPING_LIBERTY=$liberty MAPPING_NETLIST=$out/bus4.v \
        timeout 60 sta -no_init -no_splash -exit "$root/tcl/mapping.tcl" >"$out/sta.log" 2>&1; then
        reason=$(grep -i error "$out/sta.log" | head -n 1)
        fail "sta: ${reason:-$(tail -n 1 "$out/sta.log")} ($folder/sta.log)"
        return
    fi
    message=$(grep -i -E '^(warning|error)' "$out/sta.log" | head -n 1)
    if [ -n "$message" ]; then
        fail "sta: $message"
        return
    fi
    arrival=$(sed -n 's/^data arrival \([-0-9.][0-9.]*\) ps$/\1/p' "$out/sta.log")
    if [ -z "$arrival" ]; then
        fail "sta reported no path ($folder/sta.log)"
        return
    fi

    echo "$name: $(echo "$counts" | paste -s -d ',' - | sed 's/,/, /g'), worst data arrival $arrival ps"
}

for liberty in "$@"; do
    check "$liberty"
done
exit $status
