#!/usr/bin/env bash
# ----------------------------------------------------------------------------------------------
# make_patches.sh: writes the planted-fault patches beside it
# ----------------------------------------------------------------------------------------------
# Run from the project's root after a change to a patched file; each patch is a diff against the
# current file, with its description as the first lines.
set -euo pipefail
tmp=$(mktemp -d); trap 'rm -rf "$tmp"' EXIT

# ---- one patch: FILE, the exact lines to drop, the patch's name, its description ----------------
plant() {
    local file=$1 lines=$2 name=$3 about=$4
    mkdir -p "$tmp/a/$(dirname "$file")" "$tmp/b/$(dirname "$file")"
    cp "$file" "$tmp/a/$file"
    python3 - "$file" "$tmp/b/$file" "$lines" <<'PY'
import sys
source, target, lines = sys.argv[1], sys.argv[2], sys.argv[3]
text = open(source).read()
if text.count(lines) != 1:
    sys.exit(f"make_patches: the lines to drop are not found once in {source}:\n{lines}")
open(target, "w").write(text.replace(lines, "", 1))
PY
    {
        echo "Deliberate test bug, planted by signoff's fault check in a copy: never apply it to the product."
        echo "$about"
        echo "Written by tests/faults/make_patches.sh."
        echo
        (cd "$tmp" && diff -u --label "a/$file" --label "b/$file" "a/$file" "b/$file") || true
    } > "tests/faults/$name.patch"
    rm -rf "$tmp/a" "$tmp/b"
}

# ---- the coupling capacitor open in the drawn load ----------------------------------------------
plant layout/passives.py '    stack(cell, "Metal5", "TopMetal1",
          pya.DBox(cc.plate.left, link_bottom, cc.plate.right, link_top))
' coupling_cap_open \
"The via stack that joins the coupling capacitor Cc's bottom plate to tank 2 is left out of the
load's layout, a slip a designer could make when redrawing the plate chain. Cc then hangs from
tank 1 alone, the double-tuned load loses its coupling, S21 in band falls far below 12 dB on
the extracted core, and row s21_min must fail."

# ---- a cut strap in the core's channel -----------------------------------------------------------
plant layout/iguma_core.py '    wire(core, "Metal4", i_stage.left, IREF_TRACK[0], i_bias.right, IREF_TRACK[1])
' iref_strap_cut \
"The Metal4 strap that carries IREF across the channel, from the bias block to the replica's
collector in the stage, is left out of the core's layout script, a slip a designer could make
when editing the channel. The replica's collector is then open, and lvs must fail."
