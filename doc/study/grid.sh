#!/usr/bin/env bash
# grid study: characterise and bench buf_svt at tt_025C once for each fixture grid step
# usage: doc/study/grid.sh OUTDIR STEP...   (run from the project root after cargo build --release)
# the binary is copied first, so that a rebuild during the study does not change it
set -euo pipefail
out=$1
shift
root=$PWD
mkdir -p "$out/cache"
cp "$root/target/release/padtab" "$out/padtab"
padtab="$out/padtab"
for step in "$@"; do
    folder="$out/step_$step"
    rm -rf "$folder"
    mkdir -p "$folder/tests"
    cp -r "$root/templates" "$folder/"
    cp -r "$root/tests/cases" "$folder/tests/"
    (
        cd "$folder"
        /usr/bin/time -f "characterise_cpu_s = %U %S\ncharacterise_wall_s = %e" -o time.txt \
            "$padtab" characterise --grid-step "$step" --cache "$out/cache" --jobs 2 \
            >characterise.log 2>&1 || echo "characterise failed" >>time.txt
        echo "ibs_bytes = $(stat -c %s build/models/tt_025C/buf_svt.ibs 2>/dev/null || echo missing)" >>time.txt
        for load in vfix0 vfix1v5 pkg; do
            "$padtab" bench --load "$load" --buffer buf_svt --jobs 2 >"bench_$load.txt" 2>"bench_$load.log" || echo "bench $load failed" >>time.txt
        done
    )
done
