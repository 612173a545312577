#!/usr/bin/env bash
# Writes the planted-fault patches of tests/faults/ from the current circuits (generator of the
# *.patch files beside it; run from the project root after a change to a patched file).
set -euo pipefail
tmp=$(mktemp -d); trap 'rm -rf "$tmp"' EXIT
mkdir -p "$tmp/a/circuits" "$tmp/b/circuits"
cp circuits/iguma_load.spice "$tmp/a/circuits/"
grep -v '^XCc T1 T2 ' circuits/iguma_load.spice > "$tmp/b/circuits/iguma_load.spice"
if cmp -s "$tmp/a/circuits/iguma_load.spice" "$tmp/b/circuits/iguma_load.spice"; then
    echo "make_patches: no Cc line in circuits/iguma_load.spice" >&2; exit 1
fi
{
    echo "Deliberate test bug, planted by signoff's fault check in a copy: never apply it to the product."
    echo "The coupling capacitor Cc of the double-tuned load is left out, a slip a designer could make"
    echo "when editing the load. Tank 2 then gets the signal only through stray paths, so S21 in band"
    echo "falls far below 12 dB and row s21_min must fail. Written by tests/faults/make_patches.sh."
    echo
    (cd "$tmp" && diff -u --label a/circuits/iguma_load.spice --label b/circuits/iguma_load.spice a/circuits/iguma_load.spice b/circuits/iguma_load.spice) || true
} > tests/faults/no_coupling_cap.patch
