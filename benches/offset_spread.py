"""Writes doc/offset_spread.rst from a `signoff sim` run of bench offset with many samples (make offset-spread)."""

import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.spread import SpreadError, read_values, summary  # noqa: E402

ROW = "offset_after_autozero"
LIMITS = (0.5, 1.5)


def revision():
    found = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty"], capture_output=True, text=True)
    if found.returncode:
        raise SystemExit(f"git describe failed: {found.stderr.strip()}")
    return found.stdout.strip()


def main(folder, samples, seed, target):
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
    views = {line.split(",")[-1].strip() for line in path.read_text().splitlines()[1:] if line.startswith(ROW + ",")}
    view = "extracted comparator" if views == {"extracted"} else f"netlists: {', '.join(sorted(views))}"

    lines = ["Offset spread", "=============", "",
             f"Offset after auto-zero over {samples} mismatch samples at each corner (bench offset, {view}),",
             f"from ``make offset-spread`` run on {time.strftime('%Y-%m-%d')} on revision {revision()} with seed {seed},",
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
    if len(sys.argv) != 5:
        raise SystemExit("usage: offset_spread.py SIGNOFF_OUT SAMPLES SEED TABLE")
    main(sys.argv[1], int(sys.argv[2]), sys.argv[3], sys.argv[4])
