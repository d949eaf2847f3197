"""Three single conversions at 10, 50 and 75% of full scale, on transistors.

Given fractions as arguments (for example 50), it runs only those conversions and prints their codes.
"""

# The 50% run goes on to ready, for the supply power over a whole conversion, at typical (where the
# power row is judged) and when it runs alone. Every other run ends two cycles after its capture.

import sys

import conversion
import model_blocks
from measure import codes, linearity

FRACTIONS = {"10": 0.10, "50": 0.50, "75": 0.75}


def main(chosen):
    settings = conversion.environment()
    vdd = float(settings["SIGNOFF_VDD"])
    first = (conversion.RESET_CYCLES + 1 + conversion.WAKE_CYCLES) * conversion.PERIOD
    ready = first + conversion.CONVERSION_CYCLES * conversion.PERIOD
    decks, waves, middle_stop = [], {}, None
    for name, fraction in FRACTIONS.items():
        if name not in chosen:
            continue
        if name == "50" and (settings["SIGNOFF_CORNER"] == "typical" or chosen == ["50"]):
            stop = middle_stop = ready + 2 * conversion.PERIOD
            half = vdd / 2
            measures = [f"meas tran sampling when v(xadc.smp)={half} rise=1", f"meas tran done when v(ready)={half} rise=1",
                        "meas tran supply_avg avg i(vdd) from=$&sampling to=$&done"]
        else:
            stop = conversion.window_end()
            measures = []
        path, waves[name] = conversion.deck(settings, f"convert_{name}", fraction * conversion.FULL_SCALE, stop,
                                            saves=["v(xadc.smp)"], plate=True, measures=measures, captures=0 if measures else 1)
        decks.append(path)

    # The model's own block runs go alongside the conversions, which they share nothing with.
    whole = len(chosen) == len(FRACTIONS)
    if whole:
        decks += model_blocks.first_decks(settings)
    logs = conversion.simulate(decks)

    found = {name: conversion.code_of(wave, vdd) for name, wave in waves.items()}
    for name, result in found.items():
        print(f"code_{name} = {result.code}")
    if middle_stop:
        middle = codes.data_code(codes.read_wave(waves["50"]), vdd)
        if middle != found["50"].code:
            raise SystemExit(f"the logic put out {middle} at ready, and the waveform counts {found['50'].code}")
    report_power(logs, vdd, middle_stop)
    if not whole:
        return
    for name, value in codes.figures(found["10"].code, found["50"].code, found["75"].code).items():
        print(f"{name} = {value:.6g}")
    report_model(settings, logs, {name: result.code for name, result in found.items()})


def report_model(settings, logs, transistor):
    """The model at the same corner, parameterised by its own block runs, on the same three inputs."""
    parameters = model_blocks.characterise(settings, logs)
    inputs = [FRACTIONS[name] * conversion.FULL_SCALE for name in FRACTIONS]
    found = model_blocks.run_model(parameters, inputs, settings["SIGNOFF_DIR"], "model_codes")
    errors = []
    for name, code in zip(FRACTIONS, found):
        print(f"model_code_{name} = {code}")
        errors.append(int(code) - transistor[name])
    print(f"model_error_lsb = {linearity.worst(errors):.6g}")


def report_power(logs, vdd, stop):
    if not stop:
        return
    text, seconds = logs["convert_50"]
    power = -conversion.measured(text, "supply_avg") * vdd * 1e6
    print(f"active_power_uw = {power:.6g}")
    print(f"cpu_seconds_per_cycle = {seconds / (stop / conversion.PERIOD):.4g}")


if __name__ == "__main__":
    wanted = sys.argv[1:] or list(FRACTIONS)
    unknown = set(wanted) - set(FRACTIONS)
    if unknown:
        raise SystemExit(f"no conversion at {', '.join(sorted(unknown))}%; choose from {', '.join(FRACTIONS)}")
    main(wanted)
