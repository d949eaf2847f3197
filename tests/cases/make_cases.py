#!/usr/bin/env python3
"""Generates every waveform case in this folder: python3 tests/cases/make_cases.py"""

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

VDD = 1.2
PERIOD = 31.25e-9
EDGE = 100e-12
FIRST_EDGE = 2e-9
LOGIC_DELAY = 0.2e-9
RELEASE_CYCLE = 28
DELAY = 1


def rising_crossing(cycle):
    return FIRST_EDGE + cycle * PERIOD


def clock(cycles):
    edges = []
    for cycle in range(cycles):
        edges.append((rising_crossing(cycle), 1))
        edges.append((rising_crossing(cycle) + PERIOD / 2, 0))
    return 0, edges


def logic(initial, *events):
    return initial, list(events)


def analog(times, volts):
    """A signal given by its own corners, in volts."""
    return "analog", (np.asarray(times, dtype=float), np.asarray(volts, dtype=float))


def breakpoints(signal, end):
    """Corners of a signal whose edges take EDGE and are centred on each event time."""
    level, events = signal
    if level == "analog":
        return events
    times, levels = [0.0], [level * VDD]
    for when, new_level in sorted(events):
        if new_level == level or when >= end:
            continue
        times += [when - EDGE / 2, when + EDGE / 2]
        levels += [level * VDD, new_level * VDD]
        level = new_level
    times.append(end)
    levels.append(level * VDD)
    return np.array(times), np.array(levels)


def write_wave(name, signals, end):
    corners = {key: breakpoints(signal, end) for key, signal in signals.items()}
    time = np.unique(np.concatenate([times for times, _ in corners.values()]))
    time = time[time <= end]
    columns = [time] + [np.interp(time, *corners[key]) for key in signals]

    # Layout as ngspice wrdata writes it with wr_singlescale and wr_vecnames
    header = " " + "".join(f"{label:<16}" for label in ["time", *signals]) + "\n"
    rows = ["".join(f"{value: .8e} " for value in row) + "\n" for row in zip(*columns)]
    (HERE / name).write_text(header + "".join(rows))
    return header + "".join(rows)


def conversion(count, extra_cycles=2, stale=False):
    """Signals of one conversion whose cmp is first high at the count-th rising edge."""
    capture = RELEASE_CYCLE + count
    cmp_events = [(rising_crossing(capture - 1) + 0.75 * PERIOD, 1),
                  (rising_crossing(capture + 1) + 3e-9, 0)]
    initial = 0
    if stale:
        # High from the start as an undefined SR latch, cleared by the first strobe in cycle 26,
        # then a glitch across the cycle 28 edge that ends just before rrst falls.
        initial = 1
        cmp_events += [(rising_crossing(26) + 2e-9, 0),
                       (rising_crossing(RELEASE_CYCLE) - 1e-9, 1),
                       (rising_crossing(RELEASE_CYCLE) + 0.1e-9, 0)]
    signals = {
        "clk": clock(capture + extra_cycles + 1),
        "rrst": logic(0, (rising_crossing(0) + LOGIC_DELAY, 1),
                      (rising_crossing(RELEASE_CYCLE) + LOGIC_DELAY, 0),
                      (rising_crossing(capture) + LOGIC_DELAY, 1)),
        "cmp": logic(initial, *cmp_events),
    }
    return signals, rising_crossing(capture + extra_cycles) + 1e-9


def edge_case(edge, offset):
    """cmp crossing offset seconds from the clk crossing of the given rising edge."""
    count = edge if offset < 0 else edge + 1
    signals, end = conversion(count)
    crossing = rising_crossing(RELEASE_CYCLE + edge) + offset
    signals["cmp"] = logic(0, (crossing, 1), (rising_crossing(RELEASE_CYCLE + count + 1) + 3e-9, 0))
    return signals, end


# Bottom plate of a conversion that decides at count 37: the sample settles towards 100 mV and is
# held when az falls at cycle 24, the plate then rests at 2 mV and rises 0.1 mV/ns from the release.
PLATE_HELD = 0.1
PLATE_REST = 2e-3
PLATE_SLOPE = 1e5
PLATE_COUNT = 37


def plate_case():
    signals, end = conversion(PLATE_COUNT)
    az_fall = rising_crossing(24) + LOGIC_DELAY
    smp_fall = rising_crossing(25) + LOGIC_DELAY
    release = rising_crossing(RELEASE_CYCLE) + LOGIC_DELAY
    times = [0.0, az_fall, smp_fall, smp_fall + 1e-9, release, end]
    volts = [PLATE_HELD - 1e-3, PLATE_HELD, PLATE_HELD, PLATE_REST, PLATE_REST,
             PLATE_REST + PLATE_SLOPE * (end - release)]
    signals["bp"] = analog(times, volts)
    return signals, end


def main():
    # Counts
    mid = write_wave("count_mid.txt", *conversion(37))
    write_wave("count_cmp_before_edge.txt", *edge_case(20, -30e-12))
    write_wave("count_cmp_after_edge.txt", *edge_case(20, 30e-12))
    write_wave("count_stale_cmp.txt", *conversion(12, stale=True))
    write_wave("count_last_edge.txt", *conversion(258))

    # Window without a decision
    idle = {
        "clk": clock(290),
        "rrst": logic(0, (rising_crossing(0) + LOGIC_DELAY, 1),
                      (rising_crossing(RELEASE_CYCLE) + LOGIC_DELAY, 0)),
        "cmp": logic(0),
    }
    write_wave("overrange.txt", idle, rising_crossing(288))
    write_wave("incomplete.txt", idle, rising_crossing(RELEASE_CYCLE + 257) + PERIOD / 2)

    # Full conversion with the output bus
    count = 150
    signals, _ = conversion(count)
    ready_rise = rising_crossing(287) + LOGIC_DELAY
    ready_fall = rising_crossing(288) + LOGIC_DELAY
    signals["clk"] = clock(290)
    signals["ready"] = logic(0, (ready_rise, 1), (ready_fall, 0))
    before, result, after = 0x5A, count - DELAY, 0x33
    for bit in range(8):
        levels = [(code >> bit) & 1 for code in (before, result, after)]
        signals[f"data{bit}"] = logic(levels[0], (ready_rise, levels[1]), (ready_fall, levels[2]))
    write_wave("ready_pulse.txt", signals, rising_crossing(289))

    # Bottom plate and the model's trace of it
    write_wave("plate_decision.txt", *plate_case())
    rows = ["conversion time ramp plate held"]
    for number, (start, held) in enumerate([(5e-3, 0.3), (1e-3, 0.1)], 1):
        for strobe in range(60):
            after = (strobe + 0.5) * PERIOD
            plate = start + PLATE_SLOPE * after
            rows.append(f"{number} {after:.6e} {plate + 1e-5:.9f} {plate:.9f} {held:.9f}")
    (HERE / "plate_trace.txt").write_text("\n".join(rows) + "\n")

    # Broken files, all made from count_mid.txt
    lines = mid.splitlines(keepends=True)
    half = len(lines) // 2
    cut = lines[half][: len(lines[half]) * 5 // 8]
    (HERE / "truncated.txt").write_text("".join(lines[:half]) + cut)
    (HERE / "truncated_in_number.txt").write_text("".join(lines[:half]) + lines[half][:-3])
    (HERE / "short_row.txt").write_text("".join(lines[:half]) + " ".join(cut.split()[:2]) + "\n")
    (HERE / "time_backwards.txt").write_text(mid + "".join(lines[1:half]))
    garbled = lines[half].split()
    garbled[2] = garbled[2][:5] + "#" + garbled[2][6:]
    (HERE / "garbled.txt").write_text(
        "".join(lines[:half]) + " " + "  ".join(garbled) + " \n" + "".join(lines[half + 1:]))
    (HERE / "no_cmp.txt").write_text(
        "".join(" ".join(line.split()[:3]) + "\n" for line in lines))
    (HERE / "no_header.txt").write_text("".join(lines[1:]))
    (HERE / "no_singlescale.txt").write_text(
        " time            clk             time            rrst            time            cmp\n"
        + "".join(" ".join([line.split()[0], line.split()[1], line.split()[0], line.split()[2],
                            line.split()[0], line.split()[3]]) + "\n" for line in lines[1:]))
    (HERE / "header_only.txt").write_text(lines[0])
    (HERE / "empty.txt").write_text("")


if __name__ == "__main__":
    main()
