#!/bin/sh
# arguments: the blocknetcap program, a run folder (emptied first), the Liberty that OpenSTA reads
# (kit: the kit's typical standard-cell Liberty) and, to check that a bad file fails, "unknown-pin",
# which names a receiver pin that the cell lacks; run from the tree's root
set -e
program=$1
run=$2
liberty=$3
fault=$4
if [ "$liberty" = kit ]; then
    if [ -z "$PDK_ROOT" ]; then
        echo "PDK_ROOT is not set"
        exit 1
    fi
    liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
fi
test -f "$liberty"

rm -rf "$run"
mkdir -p "$run"
"$program" spef --nets tests/cases/nets_ci.toml --liberty-folder liberty --output "$run" > "$run/spef.out"
test -s "$run/net01.spef"
if [ "$fault" = unknown-pin ]; then
    sed -i 's/\*3:D/*3:DX/g' "$run/net01.spef"
fi

status=0
SPEF_STA_LIBERTY=$liberty SPEF_STA_FILE=$run/net01.spef \
    sta -no_init -no_splash -exit tests/cases/spef_sta.tcl > "$run/sta.log" 2>&1 || status=$?
cat "$run/sta.log"
if [ "$status" != 0 ]; then
    echo "sta exited with $status"
    exit 1
fi
if grep -q -i -e warning -e error "$run/sta.log"; then
    echo "sta gave a warning or an error"
    exit 1
fi

# the net is annotated in full, and its wire capacitance is the file's total in pF
if grep -q -x -e ' launch/Q' -e ' capture/D' "$run/sta.log"; then
    echo "net01 is not annotated"
    exit 1
fi
if ! grep -q '^Found 0 partially unannotated drivers' "$run/sta.log"; then
    echo "a driver is annotated in part"
    exit 1
fi
wire_pf=$(awk '$1 == "*D_NET" { printf "%.4f", $3 / 1000 }' "$run/net01.spef")
if ! grep -q "^ Wire capacitance: $wire_pf" "$run/sta.log"; then
    echo "sta does not give the wire capacitance $wire_pf pF of the file"
    exit 1
fi
echo "net01 annotated, wire capacitance $wire_pf pF"
