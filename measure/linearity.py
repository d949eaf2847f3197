"""INL and DNL of a converter from a uniform input sweep (code histogram, end-point fit)."""

import numpy as np

CODES = 256


class LinearityError(ValueError):
    """A sweep from which linearity cannot be computed."""


def transitions(inputs, codes):
    """Transition levels T[1] to T[255], from how many sweep points fell in each code.

    The sweep must be uniform and reach code 0 at its low end and code 255 at its high end.
    """
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes)
    if inputs.ndim != 1 or inputs.shape != codes.shape or inputs.size < 3:
        raise LinearityError("inputs and codes must be two equal lists of three or more")
    if not np.all(np.isfinite(inputs)):
        raise LinearityError("an input is not a number")
    if not np.issubdtype(codes.dtype, np.integer) or codes.min() < 0 or codes.max() > CODES - 1:
        raise LinearityError("codes must be integers from 0 to 255")
    steps = np.diff(inputs)
    step = float(np.mean(steps))
    if step <= 0 or np.max(np.abs(steps - step)) > 1e-6 * step + 1e-12:
        raise LinearityError("the inputs are not a uniform rising sweep")
    counts = np.bincount(codes, minlength=CODES)
    if counts[0] == 0 or counts[-1] == 0:
        raise LinearityError("the sweep does not reach both code 0 and code 255")
    edges = inputs[0] - 0.5 * step + step * np.cumsum(counts)
    return edges[:-1]


def inl_dnl(inputs, codes):
    """INL of codes 1 to 255 and DNL of codes 1 to 254, in LSB of the end-point line."""
    levels = transitions(inputs, codes)
    lsb = (levels[-1] - levels[0]) / (CODES - 2)
    if lsb <= 0:
        raise LinearityError("the end points do not rise")
    line = levels[0] + lsb * np.arange(CODES - 1)
    inl = (levels - line) / lsb
    dnl = np.diff(levels) / lsb - 1
    return inl, dnl, lsb, levels


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if not values.size:
        raise LinearityError("no values")
    return float(values[np.argmax(np.abs(values))])
