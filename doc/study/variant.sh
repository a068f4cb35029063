#!/usr/bin/env bash
# one study variant: the committed revision with PATCH applied, built, characterised and benched
# usage: doc/study/variant.sh PATCH OUTDIR LOAD...   (run from the project root)
set -euo pipefail
patch_file=$(realpath "$1")
out=$2
shift 2
rm -rf "$out"
mkdir -p "$out"
git archive HEAD | tar -x -C "$out"
cd "$out"
patch -p1 <"$patch_file"
CARGO_TARGET_DIR="$out/target" cargo build --release -q
/usr/bin/time -f "characterise_cpu_s = %U %S\ncharacterise_wall_s = %e" -o time.txt \
    ./target/release/padtab characterise --jobs 2 >characterise.log 2>&1 || echo "characterise failed" >>time.txt
echo "ibs_bytes = $(stat -c %s build/models/tt_025C/buf_svt.ibs 2>/dev/null || echo missing)" >>time.txt
for load in "$@"; do
    ./target/release/padtab bench --load "$load" --buffer buf_svt --jobs 2 >"bench_$load.txt" 2>"bench_$load.log" || echo "bench $load failed" >>time.txt
done
