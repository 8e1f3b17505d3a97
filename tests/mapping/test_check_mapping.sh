#!/bin/sh
# usage: test_check_mapping.sh good|missing|garbled|no_nand2 LIB FOLDER, with the faulty copies of LIB written in FOLDER

case=$1
good=$2
folder=$3
runner=$(dirname "$0")/check_mapping.sh

mkdir -p "$folder" || exit 1
if [ "$case" != missing ] && [ ! -f "$good" ]; then
    echo "missing Liberty $good"
    exit 1
fi

# faulty copies
case $case in
    good)
        liberty=$good
        expected="worst data arrival"
        ;;
    missing)
        liberty=$folder/haloop_missing.lib
        rm -f "$liberty"
        expected="FAIL missing Liberty"
        ;;
    garbled)
        # the copy ends at the opening line of its first cell_rise group
        liberty=$folder/haloop_garbled.lib
        awk '{ print } /cell_rise[ \t]*\(/ { exit }' "$good" >"$liberty"
        expected="FAIL yosys: ERROR"
        ;;
    no_nand2)
        # the copy renames the NAND2 cell rather than dropping it, because ABC stops with an error on a library
        # without a NAND2 function, and the netlist check would never be reached
        liberty=$folder/haloop_no_nand2.lib
        sed -E 's/(cell[[:space:]]*\([[:space:]]*"?)NAND2xp5_ASAP7_75t_R("?[[:space:]]*\))/\1NAND2xp5_renamed\2/' \
            "$good" >"$liberty"
        expected="FAIL mapped netlist has no NAND2xp5_ASAP7_75t_R"
        ;;
    *)
        echo "unknown case $case"
        exit 1
        ;;
esac
if [ "$case" = garbled ] || [ "$case" = no_nand2 ]; then
    if cmp -s "$good" "$liberty"; then
        echo "the $case copy of $good is the same as the original"
        exit 1
    fi
fi

output=$("$runner" "$liberty")
status=$?
echo "$output"
if [ "$case" = good ]; then
    [ $status -eq 0 ] || exit 1
else
    [ $status -ne 0 ] || exit 1
fi
echo "$output" | grep -q -F "$expected"
