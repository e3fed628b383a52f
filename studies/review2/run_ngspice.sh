#!/bin/sh
# Run one ngspice deck in batch, one thread, in the run folder $RUN_ROOT/<case> outside the
# repository, beside a copy of the kit's .spiceinit (sourcepath and osdi). <case> is the folder
# it is called from (case1, case2).
# usage: ../run_ngspice.sh deck.sp   (log: $RUN_ROOT/<case>/<deck>.log)
set -e
: "${RUN_ROOT:?not set: run through make (studies/review2/run.mk)}"
: "${PDK_ROOT:?not set: the folder that holds ihp-sg13g2}"
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1
run="$RUN_ROOT/$(basename "$PWD")"
name=$(basename "$1" .sp)
mkdir -p "$run"
# decks written by the scripts are already in the run folder
[ "$1" -ef "$run/$name.sp" ] || cp "$1" "$run/$name.sp"
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$run/.spiceinit"
cd "$run"
exec ngspice -b "$name.sp" > "$name.log" 2>&1
