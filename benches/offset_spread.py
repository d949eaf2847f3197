"""Writes doc/offset_spread.rst from a `signoff sim` run of bench offset with many samples (make offset-spread)."""

import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.spread import SpreadError, read_values, summary  # noqa: E402

ROW = "offset_after_autozero"
LIMITS = (0.5, 1.5)


def view(printed):
    """Which comparator the run simulated, from the last line that `signoff sim` printed."""
    text = Path(printed).read_text()
    if "Not a sign-off." not in text:
        raise SystemExit(f"{printed} does not hold the end of a signoff sim run")
    found = re.search(r"Schematic of ([^;]+);", text)
    cells = {cell.strip() for cell in found[1].split(",")} if found else set()
    return "schematic comparator" if "comparator" in cells else "extracted comparator"


def main(folder, printed, samples, seed, revision, target):
    path = Path(folder) / "spec" / "values.csv"
    if not path.exists():
        raise SystemExit(f"{path} is missing: the run made no values")
    try:
        found = read_values(path.read_text(), ROW)
        results = {}
        for corner, values in sorted(found.items()):
            ran = [int(run.name.rsplit("_", 1)[1]) for run in (Path(folder) / "spec" / "offset").glob(f"{corner}_sample_*")]
            if len(ran) != samples:
                raise SpreadError(f"{len(ran)} sample runs at {corner}, not {samples}")
            results[corner] = summary(values, ran, LIMITS)
    except SpreadError as error:
        raise SystemExit(f"{path}: {error}")
    simulated = view(printed)
    day = time.strftime("%Y-%m-%d", time.localtime(path.stat().st_mtime))

    lines = ["Offset spread", "=============", "",
             f"Offset after auto-zero over {samples} mismatch samples at each corner (bench offset, {simulated}),",
             f"from ``make offset-spread`` run on {day} on revision {revision} with seed {seed},",
             "whose samples are not those of CI. Written by benches/offset_spread.py. A sample whose trip point",
             "lies outside the bench's input ramp gives no value, is listed as missing and counts as beyond",
             "both limits.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Samples with a value", "     - Worst (mV)", "     - Mean (mV)",
             "     - Sigma (mV)", "     - Beyond 0.5 mV", "     - Beyond 1.5 mV", "     - Missing samples"]
    for corner, result in results.items():
        lines += [f"   * - {corner}", f"     - {result['count']} of {samples}", f"     - {result['worst']:.3f}",
                  f"     - {result['mean']:.3f}", f"     - {result['sigma']:.3f}", f"     - {result['beyond'][0.5]}",
                  f"     - {result['beyond'][1.5]}", f"     - {', '.join(map(str, result['missing'])) or 'none'}"]
    Path(target).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 7:
        raise SystemExit("usage: offset_spread.py SIGNOFF_OUT PRINTED SAMPLES SEED REVISION TABLE")
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]), sys.argv[4], sys.argv[5], sys.argv[6])
