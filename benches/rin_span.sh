#!/bin/sh
# rin_span.sh - command bench of row rin_span: the harvest bench at storage 1.5, 2.0 and 3.0 V, each level its own ngspice process, run side by side
#
#   sh benches/rin_span.sh            (by signoff, from the project's root)
#
# signoff sets SIGNOFF_DIR (the run folder), SIGNOFF_HEADER (models, options, temperature, .param
# vdd of the corner) and SIGNOFF_NETLIST (the leaf blocks, schematic or extracted). For each level
# this writes rin_LEVEL.sp into the run folder: a title, the header, the netlist, the top level
# (cells/harvester.spice less its .include lines of leaf blocks, which the netlist holds), and the
# circuit of benches/parts/harvest_body.sp (the bench piezo started at its crest at 5 us, storage
# held at the level, DUTY low), with a control block that saves only top-level nets, so that an
# extracted core slots in. The three run at once; any that fails (exit status, an error line in its log, no raw file) fails the bench, with a non-zero exit.
# Then scripts/post_span.tcl prints rin_kohm_LEVEL, p_net_uw_LEVEL, hs_off_margin_v_LEVEL and
# shift_pct over the window 15..115 us. Each level's run time goes to stdout (no "name = number").
set -eu

fail() { echo "rin_span: $*" >&2; exit 1; }
[ -n "${SIGNOFF_DIR:-}" ] && [ -d "$SIGNOFF_DIR" ] || fail "SIGNOFF_DIR is not a folder"
[ -r "${SIGNOFF_HEADER:-}" ] || fail "SIGNOFF_HEADER is not readable"
[ -r "${SIGNOFF_NETLIST:-}" ] || fail "SIGNOFF_NETLIST is not readable"
root=$(pwd)
body=$root/benches/parts/harvest_body.sp
top=$root/cells/harvester.spice
[ -r "$body" ] && [ -r "$top" ] || fail "run it from the project's root (no $body or $top)"
levels="1v5 2v0 3v0"

# The top level without the leaf files: each .include of harvester.spice must name a block that
# the netlist defines, else the bench can't tell what it would leave out.
grep -iq '^\.subckt' "$SIGNOFF_NETLIST" || fail "$SIGNOFF_NETLIST defines no subcircuit"
: > "$SIGNOFF_DIR/harvester_top.spice"
while IFS= read -r line; do
    case "$line" in
    .include*|.INCLUDE*|.inc*|.INC*)
        cell=$(echo "$line" | awk '{print $2}' | tr -d "'\"")
        cell=$(basename "$cell" .spice)
        grep -iq "^\.subckt[[:space:]]\+$cell[[:space:]]" "$SIGNOFF_NETLIST" ||
            fail "cells/harvester.spice includes $cell, which $SIGNOFF_NETLIST does not define"
        echo "* (leaf $cell: from the netlist)" >> "$SIGNOFF_DIR/harvester_top.spice" ;;
    *) printf '%s\n' "$line" >> "$SIGNOFF_DIR/harvester_top.spice" ;;
    esac
done < "$top"
grep -iq '^\.subckt[[:space:]]\+harvester[[:space:]]' "$SIGNOFF_DIR/harvester_top.spice" || fail "no subcircuit harvester in $top"

for lvl in $levels; do
    vst=$(echo "$lvl" | tr v .)
    deck=$SIGNOFF_DIR/rin_$lvl.sp
    {
        echo "rin_span at storage $vst V: whole harvester on transistors, DUTY low (20 %), written by benches/rin_span.sh"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        echo ".include $SIGNOFF_DIR/harvester_top.spice"
        echo ".param vst=$vst dhi=0 ipk=0.5m rpz=4.8k tpz=5u"
        # the body's circuit (less its heading and its own .include of the top level), parts by full path
        sed -n '/^\.control/q; p' "$body" | sed -e '1,/^\.include/{/^\*/d}' \
            -e '/^\.include cells\/harvester\.spice/d' -e "s|^\.include benches/|.include $root/benches/|"
        cat <<EOF
.control
set num_threads=1
save v(pzp) v(pzn) i(vipz) v(vstor) i(vist) v(xdut.xcore.ghs) v(xdut.xcore.vrect) v(xdut.xcore.gls1)
tran 2n 117u 0 10n uic
let ghs = v(xdut.xcore.ghs)
let vrect = v(xdut.xcore.vrect)
let gls1 = v(xdut.xcore.gls1)
write rin_$lvl.raw v(pzp) v(pzn) i(vipz) v(vstor) i(vist) ghs vrect gls1
.endc
.end
EOF
    } > "$deck"
    rm -f "$SIGNOFF_DIR/rin_$lvl.raw" "$SIGNOFF_DIR/rin_$lvl.log" "$SIGNOFF_DIR/rin_$lvl.status"
done

# One ngspice a level, side by side; each writes its exit status and run time.
export SIGNOFF_DIR
printf '%s\n' $levels | xargs -P 3 -I LVL sh -c '
    cd "$SIGNOFF_DIR"
    start=$(date +%s)
    rc=0
    ngspice -b rin_LVL.sp > rin_LVL.log 2>&1 || rc=$?
    echo "$rc $(( $(date +%s) - start ))" > rin_LVL.status
' || true

bad=""
for lvl in $levels; do
    log=$SIGNOFF_DIR/rin_$lvl.log
    [ -r "$SIGNOFF_DIR/rin_$lvl.status" ] || { bad="$bad $lvl(never ran)"; continue; }
    read -r rc secs < "$SIGNOFF_DIR/rin_$lvl.status"
    echo "rin_span: storage $lvl ran $secs s, exit status $rc"
    # the error lines that void a deck's run in signoff, and ngspice's warnings that leave a wrong result
    if [ "$rc" != 0 ]; then bad="$bad $lvl(exit $rc)"
    elif grep -Eq '^[[:space:]]*(Error|ERROR|Fatal|FATAL)\b|error:|aborted|Timestep too small|no such command|Unable to open|^Warning( from checkvalid|: (upper|lower) limit| : IC on non-existent node)' "$log"; then
        bad="$bad $lvl(error in rin_$lvl.log: $(grep -Em1 '(Error|ERROR|Fatal|FATAL|error:|aborted|Timestep too small|no such command|Unable to open|^Warning)' "$log"))"
    elif [ ! -s "$SIGNOFF_DIR/rin_$lvl.raw" ]; then bad="$bad $lvl(no raw file)"
    fi
done
[ -z "$bad" ] || fail "simulation failed at:$bad"

tclsh "$root/scripts/post_span.tcl" rin $levels
