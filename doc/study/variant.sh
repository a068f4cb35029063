#!/usr/bin/env bash
# one study variant: the committed revision with PATCH applied, built, characterised and benched
# usage: doc/study/variant.sh PATCH OUTDIR LOAD...   (run from the project root)
# STUDY_BUFFER and STUDY_CORNER name the pair (default buf_svt at tt_025C)
set -euo pipefail
patch_file=$(realpath "$1")
out=$2
shift 2
rm -rf "$out"
mkdir -p "$out"
git archive HEAD | tar -x -C "$out"
cd "$out"
patch -p1 <"$patch_file"
buffer=${STUDY_BUFFER:-buf_svt}
corner=${STUDY_CORNER:-tt_025C}
CARGO_TARGET_DIR="$out/target" cargo build --release -q
/usr/bin/time -f "characterise_cpu_s = %U %S\ncharacterise_wall_s = %e" -o time.txt \
    ./target/release/padtab characterise --jobs 2 --buffer "$buffer" --corner "tests/cases/corners/$corner.toml" \
    >characterise.log 2>&1 || echo "characterise failed" >>time.txt
echo "ibs_bytes = $(stat -c %s "build/models/$corner/$buffer.ibs" 2>/dev/null || echo missing)" >>time.txt
for load in "$@"; do
    ./target/release/padtab bench --load "$load" --buffer "$buffer" --corner "tests/cases/corners/$corner.toml" --jobs 2 \
        >"bench_$load.txt" 2>"bench_$load.log" || echo "bench $load failed" >>time.txt
done
