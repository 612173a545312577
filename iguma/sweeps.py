# ----------------------------------------------------------------------------------------------
# sweeps.py: the records of make sweeps as an RST table
# ----------------------------------------------------------------------------------------------
import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

from iguma import measure

ROOT        = Path(__file__).resolve().parent.parent
RUNS        = ROOT / "build" / "signoff"
CORNERS     = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
AGREEMENT   = 1.0          # dB, model IIP3 against the transistors'
TWO_TONE    = "pin_dbm,fund_low_dbm,fund_high_dbm,im3_low_dbm,im3_high_dbm"
COMPRESSION = "pin_dbm,gain_db,supply_ua,b_peak_v"


def read_csv(path, header):
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file; run make sweeps")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != header:
        raise measure.MeasureError(f"{path}: header is not {header}")
    try:
        rows = np.array([[float(x) for x in line.split(",")] for line in lines[1:] if line.strip()])
    except ValueError:
        raise measure.MeasureError(f"{path}: a field is not a number") from None
    if rows.ndim != 2 or len(rows) < 2 or rows.shape[1] != len(header.split(",")):
        raise measure.MeasureError(f"{path}: fewer than two rows of {header}")
    if not np.all(np.isfinite(rows)):
        raise measure.MeasureError(f"{path}: a value is not finite")
    return rows


def per_power(rows):
    """IIP3 at each input power, the worse side."""
    return np.minimum(*measure.iip3_sides(*rows.T))


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    if not head:
        raise measure.MeasureError("not a git checkout: the record cannot name its commit")
    return head + (" with uncommitted changes" if dirty else "")


def two_tone_section(corners):
    out = ["Two-tone", "--------", "",
           "Two tones at 5.49 and 5.51 GHz from 50 ohm into a 50 ohm load, three input powers "
           "per tone. IIP3 is the worse side, averaged over the powers; the model must lie within "
           f"{AGREEMENT:g} dB of the transistors.", ""]
    header = ("corner", "transistors IIP3 (dBm)", "model IIP3 (dBm)", "difference (dB)",
              "transistors IM3 slope", "model IM3 slope", "within 1 dB")
    body, detail = [], []
    for corner in corners:
        folder = RUNS / "iguma_sweeps.sim.twotone" / "spec" / "twotone" / corner
        figures = {}
        for name in ("transistors", "model"):
            rows = read_csv(folder / f"twotone_{name}.csv", TWO_TONE)
            figures[name] = (*measure.iip3_figures(*rows.T), per_power(rows), rows[:, 0])
        difference = figures["model"][0] - figures["transistors"][0]
        body.append((corner, f"{figures['transistors'][0]:.2f}", f"{figures['model'][0]:.2f}",
                     f"{difference:+.2f}", f"{figures['transistors'][1]:.2f}",
                     f"{figures['model'][1]:.2f}", "yes" if abs(difference) <= AGREEMENT else "no (miss)"))
        for k, pin in enumerate(figures["transistors"][3]):
            detail.append((corner, f"{pin:g}", f"{figures['transistors'][2][k]:.2f}",
                           f"{figures['model'][2][k]:.2f}"))
    out += grid(header, body)
    out += ["", "The IIP3 at each input power follows.", ""]
    out += grid(("corner", "input per tone (dBm)", "transistors IIP3 (dBm)", "model IIP3 (dBm)"),
                detail)
    return out


def compression_section(corners):
    out = ["Compression", "-----------", "",
           "One tone at 5.5 GHz on the transistors, the small-signal gain taken at -30 dBm, then "
           "2 dB steps until the gain has fallen by more than 1.5 dB; P1dB is interpolated.", ""]
    body = []
    for corner in corners:
        folder = RUNS / "iguma_sweeps.sim.compression" / "spec" / "compression" / corner
        rows = read_csv(folder / "compression.csv", COMPRESSION)
        body.append((corner, f"{rows[0, 1]:.2f}", f"{measure.compression_point(*rows[:, :2].T):.2f}"))
    return out + grid(("corner", "small-signal gain (dB)", "input P1dB (dBm)"), body)


def bypass_section(corners):
    out = ["Compression in bypass", "---------------------", "",
           "The same tone with BYP and EN high: the small-signal gain at -20 dBm, then 2 dB steps "
           "from -10 dBm until the gain has fallen by more than 1.5 dB. Each step also gives the "
           "VDD pin's average current and the peak of Q1's base over the 50 ns window.", ""]
    body, detail = [], []
    for corner in corners:
        folder = RUNS / "iguma_sweeps.sim.compression_bypass" / "spec" / "compression_bypass" / corner
        rows = read_csv(folder / "compression_bypass.csv", COMPRESSION)
        body.append((corner, f"{rows[0, 1]:.2f}", f"{measure.compression_point(*rows[:, :2].T):.2f}"))
        detail += [(corner, f"{pin:g}", f"{gain:.2f}", f"{supply:.2f}", f"{peak:.3f}")
                   for pin, gain, supply, peak in rows]
    out += grid(("corner", "small-signal gain (dB)", "input P1dB (dBm)"), body)
    out += ["", "Each step follows.", ""]
    return out + grid(("corner", "input (dBm)", "gain (dB)", "VDD current (uA)", "base peak (V)"),
                      detail)


SECTIONS = {"two-tone": two_tone_section, "compression": compression_section,
            "bypass": bypass_section}


def table(corners, made_at, sections=tuple(SECTIONS)):
    """The records as RST; corners maps each section to its corners."""
    out = [".. Generated by `make sweeps` (iguma/sweeps.py) from its runs; do not edit by hand.",
           "", "Records of make sweeps", "======================", "",
           f"Commit {made_at}. The packaged LNA with the extracted core, at each corner.", ""]
    for k, name in enumerate(sections):
        out += ([""] if k else []) + SECTIONS[name](corners[name])
    return "\n".join(out) + "\n"


def grid(header, rows):
    widths = [max(len(str(c)) for c in column) for column in zip(header, *rows)]
    rule = "+" + "+".join("-" * (w + 2) for w in widths) + "+"

    def line(cells):
        return "| " + " | ".join(str(c).ljust(w) for c, w in zip(cells, widths)) + " |"

    return [rule, line(header), rule.replace("-", "="), *[x for r in rows for x in (line(r), rule)]]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m iguma.sweeps",
                                     description="The records of make sweeps as an RST table.")
    parser.add_argument("--compression", default="tt,ss_hot,ff_cold,ff_hot",
                        help="corners of the compression run, with commas")
    parser.add_argument("--bypass", default="tt,ss_hot,ff_hot",
                        help="corners of the bypass compression run, with commas")
    parser.add_argument("--sections", default=",".join(SECTIONS),
                        help=f"the records to write, with commas (default {','.join(SECTIONS)})")
    parser.add_argument("--commit", help="the commit that the runs were made at (default: HEAD, "
                                         "marked when the tree has changes)")
    args = parser.parse_args(argv)
    try:
        sections = args.sections.split(",")
        unknown = [name for name in sections if name not in SECTIONS]
        if unknown:
            raise measure.MeasureError(f"no record named {', '.join(unknown)}")
        corners = {"two-tone": CORNERS, "compression": args.compression.split(","),
                   "bypass": args.bypass.split(",")}
        text = table(corners, args.commit or commit(), sections)
    except measure.MeasureError as e:
        print(f"iguma.sweeps: error: {e}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
