"""Writes doc/crossings.rst from what `signoff sim` printed for the crossings (make crossings).

Each figure is shown at each crossing, with the limit of the row that judges it in CI, and a
figure outside that limit is marked as missed. Lines that are not figures are listed as they came.
"""

import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
# Limits that the crossings hold in place of the corners' rows. The ramp's units and their cascodes
# cannot both saturate in the 0.23 V left at 105 C and 1.08 V, so the source current change there
# is held to 0.35%, against 0.2% at the specification's corners.
CROSSING_LIMITS = {"ramp.current_change_pct": (None, 0.35)}
RESULT = re.compile(r"^(\w+) (\w+): (.*)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")


def limits():
    """Limits by figure (bench.name) from the configurations and their included rows."""
    found = {}
    for path in (ROOT / "signoff").glob("*.toml"):
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            if not spec.get("stretch") and ("min" in spec or "max" in spec):
                found[spec["figure"]] = (spec.get("min"), spec.get("max"))
    return found


def describe(corners):
    """Process, supply, temperature and passives of each corner, from the configuration that ran them."""
    table = {entry["name"]: entry for entry in tomllib.loads((ROOT / "benches" / "diagnostics.toml").read_text())["corner"]}
    lines = []
    for name in corners:
        entry = table[name]
        passives = entry.get("res", "typical")
        lines.append(f"- {name}: {entry['process']}, {entry['vdd']} V, {entry['temp']} C, {passives} passives")
    return lines


def revision():
    found = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty"], capture_output=True, text=True)
    if found.returncode:
        raise SystemExit(f"git describe failed: {found.stderr.strip()}")
    return found.stdout.strip()


def read(text):
    """{(bench, figure): {corner: value}} and the lines that held no figures."""
    figures, other = {}, []
    for line in text.splitlines():
        match = RESULT.match(line)
        if not match:
            if line.strip() and not line.startswith("Not a sign-off"):
                other.append(line.strip())
            continue
        bench, corner, rest = match.groups()
        pairs = [FIGURE.match(item.strip()) for item in rest.split(",")]
        if not all(pairs):
            other.append(line.strip())
            continue
        for pair in pairs:
            figures.setdefault((bench, pair[1]), {})[corner] = float(pair[2])
    return figures, other


def cell(value, bound):
    low, high = bound
    missed = (low is not None and value < low) or (high is not None and value > high)
    return f"{value:.4g}" + (" (missed)" if missed else "")


def main(source, target):
    text = Path(source).read_text()
    figures, other = read(text)
    if not figures:
        raise SystemExit(f"{source} holds no figures")
    corners = sorted({corner for values in figures.values() for corner in values})
    bounds = limits() | CROSSING_LIMITS
    lines = ["Crossings", "=========", "",
             f"Figures from ``make crossings``, run on {time.strftime('%Y-%m-%d')} on revision {revision()}, on the",
             "schematic (no extracted layout), written by benches/crossings.py from what ``signoff sim`` printed.",
             "A limit is that of the row which judges the figure in CI at the specification's corners, except",
             "the ramp source's current change, held to 0.35% at the crossings. Here a limit is only compared,",
             "and a figure outside it is marked as missed. Trim code 8 throughout, and code 0 as well in bench",
             "bias_wake.", ""]
    lines += describe(corners) + ["", ".. list-table::", "   :header-rows: 1", ""]
    lines.append("   * - Figure")
    lines.append("     - Limit")
    lines += [f"     - {corner}" for corner in corners]
    for (bench, name), values in sorted(figures.items()):
        bound = bounds.get(f"{bench}.{name}", (None, None))
        limit = " to ".join(str(v) for v in bound if v is not None) if bound != (None, None) else ""
        if bound[0] is None and bound[1] is not None:
            limit = f"at most {bound[1]}"
        elif bound[1] is None and bound[0] is not None:
            limit = f"at least {bound[0]}"
        lines.append(f"   * - {bench}.{name}")
        lines.append(f"     - {limit}")
        lines += [f"     - {cell(values[c], bound) if c in values else 'not run'}" for c in corners]
    if other:
        lines += ["", "Other lines that the run printed:", ""] + [f"- ``{line}``" for line in other]
    Path(target).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: crossings.py SIGNOFF_OUTPUT TABLE")
    main(*sys.argv[1:])
