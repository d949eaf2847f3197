"""Full-scale samples against the supply: the top plate's peak after wake and after a 0 V conversion.

Given cases as arguments (wake, after_zero), it runs only those.
"""

import re
import sys
from pathlib import Path

import numpy as np

import conversion
from measure import codes

AZ_END = 24
FIRST_SAMPLE = conversion.RESET_CYCLES + 1 + conversion.WAKE_CYCLES
COMPARATOR = "xadc.xcomparator"
SIGNALS = ("az", "plate", "tail", "gate")
JUNCTION_STEP = 0.001


def logical_lines(text):
    """Netlist lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def comparator_nets(netlist):
    """The first pair's tail and the plate-side switch device's sizes, in the extracted or the schematic comparator.

    The drawn comparator is flat, so both are found by their connections to ins. The schematic keeps
    its hierarchy, and its plate-side device is the one in subcircuit tswitch on its plate port.
    """
    inside, tail, switch, schematic_switch = None, None, None, None
    for line in logical_lines(Path(netlist).read_text()):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1]
            continue
        if words[0].lower() == ".ends":
            inside = None
            continue
        if not words[0].lower().startswith("x") or len(words) < 6:
            continue
        drain, gate, source, model = words[1], words[2], words[3], words[5]
        sizes = " ".join(word for word in words[6:] if re.match(r"(w|l|as|ad|ps|pd)=", word))
        if inside == "tswitch" and model == "sg13_lv_pmos" and "plate" in (drain, source):
            schematic_switch = sizes
        if inside != "comparator":
            continue
        if model == "sg13_lv_nmos" and gate == "ins":
            tail = source if drain in ("o1n", "o1p") else drain
        elif model == "sg13_lv_pmos" and gate == "az_b" and "ins" in (drain, source):
            switch = sizes
    if tail is None:
        if schematic_switch is None:
            raise SystemExit(f"{netlist}: no first pair on ins and no subcircuit tswitch")
        return "xpre1.tail", schematic_switch
    if switch is None:
        raise SystemExit(f"{netlist}: no PMOS with gate az_b on ins in the comparator")
    return tail, switch


def probes(settings, name, tail):
    """Saved nodes and the lines that write them, for a conversion deck."""
    wave = Path(settings["SIGNOFF_DIR"]) / f"{name}_plate.txt"
    saves = [f"v({COMPARATOR}.ins)", f"v({COMPARATOR}.{tail})", f"v({COMPARATOR}.az_b)", "v(xadc.az)"]
    lines = [
        "let az = v(xadc.az)",
        f"let plate = v({COMPARATOR}.ins)",
        f"let tail = v({COMPARATOR}.{tail})",
        f"let gate = v({COMPARATOR}.az_b)",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {wave} {' '.join(SIGNALS)}",
    ]
    return saves, lines, wave


def wake_deck(settings, tail):
    """The first conversion after power-down, full scale, to a cycle past its auto-zero."""
    saves, lines, wave = probes(settings, "wake", tail)
    path, _ = conversion.deck(settings, "wake", conversion.FULL_SCALE, (FIRST_SAMPLE + AZ_END + 2) * conversion.PERIOD,
                              saves=saves, measures=lines)
    return path, wave, 1


def after_zero_deck(settings, tail):
    """A 0 V conversion, then a full-scale one to a cycle past its auto-zero.

    The input steps in the middle of the first conversion's hold, with the input gate off.
    """
    period = conversion.PERIOD
    step = (FIRST_SAMPLE + conversion.CONVERSION_CYCLES // 2) * period
    source = f"PWL(0 0 {step:.6g} 0 {step + 1e-9:.6g} {conversion.FULL_SCALE})"
    stop = (FIRST_SAMPLE + conversion.CONVERSION_CYCLES + AZ_END + 2) * period
    saves, lines, wave = probes(settings, "after_zero", tail)
    path, _ = conversion.deck(settings, "after_zero", source, stop, saves=saves, measures=lines)
    return path, wave, 2


CASES = {"wake": wake_deck, "after_zero": after_zero_deck}


def peak(wave, vdd, auto_zero):
    """The plate's highest level from the given rise of az to a cycle after az falls, with the first
    pair's and the switch's gate voltages at that moment."""
    whole = codes.read_wave(wave, required=SIGNALS)
    time = whole["time"]
    rises = codes.crossings(time, whole["az"], vdd / 2, rising=True)
    falls = codes.crossings(time, whole["az"], vdd / 2, rising=False)
    if len(rises) < auto_zero or len(falls) < auto_zero:
        raise SystemExit(f"{wave} holds {len(rises)} rises and {len(falls)} falls of az, not {auto_zero}")
    kept = (time >= rises[auto_zero - 1]) & (time <= falls[auto_zero - 1] + conversion.PERIOD)
    top = int(np.argmax(whole["plate"][kept]))
    plate = whole["plate"][kept][top]
    return plate, {
        "plate_v": plate,
        "plate_above_vdd_mv": (plate - vdd) * 1e3,
        "pair_vgs_v": plate - whole["tail"][kept][top],
        "switch_vsg_v": plate - whole["gate"][kept][top],
    }


def junction_deck(settings, switch, levels):
    """A DC sweep of the plate-side switch device with both diffusions at the plate's level, read at each level.

    Its well then carries twice the plate-side junction's current and no channel current. In the
    conversion decks the junction's displacement current is many times its conduction current, so
    the plate's peak is read against this sweep instead.
    """
    folder = Path(settings["SIGNOFF_DIR"])
    vdd = float(settings["SIGNOFF_VDD"])
    top = max(max(levels.values()), vdd) + JUNCTION_STEP
    measures = [f"meas dc well_{case} find i(vwell) at={level:.6f}" for case, level in levels.items()]
    text = f"""* plate-side switch junction
.include "{settings['SIGNOFF_HEADER']}"
.include "{settings['SIGNOFF_NETLIST']}"

Vwell well 0 {{vdd}}
Vplate plate 0 {{vdd}}
Vgate gate 0 0
Xjunction plate gate plate well sg13_lv_pmos {switch}

.control
dc vplate {vdd - JUNCTION_STEP:.6f} {top:.6f} {JUNCTION_STEP}
{chr(10).join(measures)}
.endc
.end
"""
    path = folder / "junction.spice"
    path.write_text(text)
    return path


def main(chosen):
    settings = conversion.environment()
    vdd = float(settings["SIGNOFF_VDD"])
    tail, switch = comparator_nets(settings["SIGNOFF_NETLIST"])
    runs = {case: CASES[case](settings, tail) for case in chosen}
    conversion.simulate([path for path, _, _ in runs.values()])

    levels, figures = {}, {}
    for case, (_, wave, auto_zero) in runs.items():
        levels[case], figures[case] = peak(wave, vdd, auto_zero)
    log, _ = conversion.simulate([junction_deck(settings, switch, levels)])["junction"]

    for case, found in figures.items():
        found["junction_na"] = conversion.measured(log, f"well_{case}") / 2 * 1e9
        for name, value in found.items():
            stem, unit = name.rsplit("_", 1)
            print(f"{stem}_{case}_{unit} = {value:.6g}")
    print(f"plate_peak_v = {max(levels.values()):.6g}")
    print(f"plate_above_vdd_mv = {(max(levels.values()) - vdd) * 1e3:.6g}")


if __name__ == "__main__":
    wanted = sys.argv[1:] or list(CASES)
    unknown = set(wanted) - set(CASES)
    if unknown:
        raise SystemExit(f"no case {', '.join(sorted(unknown))}; choose from {', '.join(CASES)}")
    main(wanted)
