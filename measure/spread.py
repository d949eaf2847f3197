"""Spread of a mismatch row over its samples, from the values.csv that `signoff sim` writes."""

import csv
import io
import math
import re

WHERE = re.compile(r"^(\w+) sample (\d+)$")
COLUMNS = ["row", "where", "value", "unit", "netlist"]


class SpreadError(ValueError):
    """A values file that cannot give a trustworthy spread."""


def read_values(text, row):
    """{corner: {sample: value}} for one row, from the text of a values.csv."""
    lines = text.splitlines()
    if not lines or [name.strip() for name in lines[0].split(",")] != COLUMNS:
        raise SpreadError(f"not a values.csv: the header is {lines[0] if lines else 'missing'}")
    found = {}
    for record in csv.DictReader(io.StringIO(text)):
        if record["row"] != row:
            continue
        where = WHERE.match(record["where"] or "")
        if not where or record["value"] is None:
            raise SpreadError(f"unreadable sample line: {record}")
        try:
            value = float(record["value"])
        except ValueError:
            raise SpreadError(f"unreadable value {record['value']!r} at {record['where']}") from None
        if not math.isfinite(value):
            raise SpreadError(f"value {value} at {record['where']}")
        corner, sample = where[1], int(where[2])
        if sample in found.setdefault(corner, {}):
            raise SpreadError(f"{record['where']} appears twice")
        found[corner][sample] = value
    if not found:
        raise SpreadError(f"no sample of row {row}")
    return found


def summary(values, samples, limits):
    """Worst (largest magnitude, signed), mean, sigma and counts beyond each limit, over the samples run.

    Samples that ran and gave no value are listed as missing and counted as beyond every limit, since
    an offset outside the bench's input ramp gives no figure.
    """
    missing = sorted(set(samples) - set(values))
    extra = sorted(set(values) - set(samples))
    if extra:
        raise SpreadError(f"samples {extra} have values but did not run")
    numbers = [values[sample] for sample in sorted(values)]
    if len(numbers) < 2:
        raise SpreadError(f"{len(numbers)} of {len(samples)} samples gave a value, too few for a sigma")
    mean = sum(numbers) / len(numbers)
    sigma = math.sqrt(sum((number - mean) ** 2 for number in numbers) / (len(numbers) - 1))
    worst = max(numbers, key=abs)
    beyond = {limit: sum(abs(number) > limit for number in numbers) + len(missing) for limit in limits}
    return {"count": len(numbers), "missing": missing, "worst": worst, "mean": mean, "sigma": sigma,
            "beyond": beyond}
