#!/usr/bin/env bash
# ----------------------------------------------------------------------------------------------
# make_patches.sh: writes the planted-fault patches beside it
# ----------------------------------------------------------------------------------------------
# Run from the project's root after a change to a patched file; each patch is a diff against the
# current file, with its description as the first lines.
set -euo pipefail
tmp=$(mktemp -d); trap 'rm -rf "$tmp"' EXIT

# ---- one patch: FILE, the exact lines, what replaces them, the patch's name, its description -----
plant() {
    local file=$1 lines=$2 replacement=$3 name=$4 about=$5
    mkdir -p "$tmp/a/$(dirname "$file")" "$tmp/b/$(dirname "$file")"
    cp "$file" "$tmp/a/$file"
    python3 - "$file" "$tmp/b/$file" "$lines" "$replacement" <<'PY'
import sys
source, target, lines, replacement = sys.argv[1:5]
text = open(source).read()
if text.count(lines) != 1:
    sys.exit(f"make_patches: the lines to change are not found once in {source}:\n{lines}")
open(target, "w").write(text.replace(lines, replacement, 1))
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

# ---- the coupling capacitor mistyped in the load's size table -----------------------------------
plant layout/passives.py '    "Cc":    {"kind": "cmim",  "w": 11.2,  "l": 11.2},' \
'    "Cc":    {"kind": "cmim",  "w": 1.2,   "l": 1.2},' coupling_cap_mistyped \
"The coupling capacitor Cc is typed into the load's size table as 1.2 um square for 11.2 um, a
slip a designer could make when editing the table. The drawn Cc is then about 2 fF against
190 fF, so the two tanks are barely coupled: S21 in band falls far below 12 dB on the extracted
core, and row s21_min must fail."

# ---- a cut strap in the core's channel -----------------------------------------------------------
plant layout/iguma_core.py '    wire(core, "Metal4", i_stage.left, IREF_TRACK[0], i_bias.right, IREF_TRACK[1])
' '' iref_strap_cut \
"The Metal4 strap that carries IREF across the channel, from the bias block to the replica's
collector in the stage, is left out of the core's layout script, a slip a designer could make
when editing the channel. The replica's collector is then open, and lvs must fail."

# ---- the emitter tied to the core's ground ------------------------------------------------------
plant circuits/iguma.spice 'Xcore  IN EMIT T1 T2 RFOUT enc irefc bypc trig vddc gndc  iguma_core' \
'Xcore  IN gndc T1 T2 RFOUT enc irefc bypc trig vddc gndc  iguma_core' emitter_to_core_ground \
"The core's EMIT port is tied to the core's ground net in the package netlist, a slip a designer
could make when wiring the core: Q1's emitter then returns through the six ground downbonds that
it shares with everything else, and the three emitter downbonds hang from an open net. Le, the
degeneration that sets the input's real part and the stage's linearity, falls from 0.262 nH to
the ground wires' share, so the model's IIP3 must fall below -12 dBm and row iip3 must fail."

# ---- the clamp's detector capacitor mistyped -------------------------------------------------------
plant layout/iguma_clamp.py 'C_SIDE       = 44.0' 'C_SIDE       = 14.0' clamp_detector_cap_small \
"The rail clamp's detector capacitor C is typed into the clamp's layout script as 14 um square
for 44 um, a slip a designer could make when editing the detector's sizes. The drawn C is then
about a tenth of its 2.9 pF, and the detector lets TRIG fall about 0.25 us after a zap, while the
HBM capacitor still holds hundreds of volts: its current lifts the released rail above 1.5 V, and
row clamp_v must fail."

# ---- the bypass switch's shunt gate fed from the wrong phase -------------------------------------
plant layout/bypass.py '    rect(cell, "Metal1", BARS["Rg1"][0] + HEAD_X[0], far1[1] - 0.15,
         BARS["Rg2"][0] + HEAD_X[1], far1[1] + 0.15)
    via1(cell, sum(BYP_LEAD_X) / 2, far1[1])
    lead_top = COLLECTOR_Y[1] + 1.0
    rect(cell, "Metal2", BYP_LEAD_X[0], far1[1] - 0.15, BYP_LEAD_X[1], lead_top)
    pins["BYP"] = box(BYP_LEAD_X[0], lead_top - 0.5, BYP_LEAD_X[1], lead_top)

    _, far = heads["Rgs"]
    via1(cell, *far)
    rect(cell, "Metal2", BYPB_LEAD_X[0], far[1] - 0.15, BYPB_LEAD_X[1], lead_top)' \
'    rect(cell, "Metal1", BARS["Rg1"][0] + HEAD_X[0], far1[1] - 0.15,
         BARS["Rgs"][0] + HEAD_X[1], far1[1] + 0.15)
    via1(cell, sum(BYP_LEAD_X) / 2, far1[1])
    lead_top = COLLECTOR_Y[1] + 1.0
    rect(cell, "Metal2", BYP_LEAD_X[0], far1[1] - 0.15, BYP_LEAD_X[1], lead_top)
    pins["BYP"] = box(BYP_LEAD_X[0], lead_top - 0.5, BYP_LEAD_X[1], lead_top)

    _, far = heads["Rgs"]
    rect(cell, "Metal2", BYPB_LEAD_X[0], far[1] + 0.35, BYPB_LEAD_X[1], lead_top)' bypass_shunt_phase \
"Rgs, the gate resistor of the bypass path's shunt device Sh, is fed from BYP instead of BYPB in
the bypass block's layout script, a slip a designer could make when routing the bars' far heads:
the Metal1 jumper that joins Rg1's and Rg2's far heads runs on to Rgs's, and BYPB's Metal2 lead,
drawn without its via, stops short of that head. Sh's gate then takes the series devices' phase:
in bypass Sh is on and holds the T switch's middle node at ground while S1 and S2 carry the
signal, so the path's S21 on the extracted core falls far below -8 dB, and row byp_s21_min must
fail."
