"""Three single conversions at 10, 50 and 75% of full scale, on transistors, and the model at the same inputs.

Given fractions as arguments (for example 50), it runs only those conversions and prints their codes.
Given codes, it runs all three and judges their codes without the model.
"""

# The 50% run goes on to ready, for the supply power over a whole conversion, at typical (where the
# power row is judged) and when it runs alone. Every other run ends two cycles after its capture.

import sys
from pathlib import Path

import conversion
import model_blocks
from measure import agreement, codes

FRACTIONS = {"10": 0.10, "50": 0.50, "75": 0.75}


def main(chosen, model=True):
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
                                            saves=["v(xadc.smp)"], measures=measures, captures=0 if measures else 1,
                                            plate=True)
        decks.append(path)

    # The model's own block runs go alongside the conversions, which they share nothing with.
    whole = len(chosen) == len(FRACTIONS)
    if whole and model:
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
    if model:
        report_model(settings, logs, {name: result.code for name, result in found.items()}, waves)


def report_model(settings, logs, transistor, waves):
    """The model at the same corner, parameterised by its own block runs, on the same three inputs.

    Below one code, the bottom plate at each transistor decision is held against the model's at the
    same time after the ramp release, each taken above the level that its top plate was isolated on.
    """
    parameters = model_blocks.characterise(settings, logs)
    folder = Path(settings["SIGNOFF_DIR"])
    vdd = float(settings["SIGNOFF_VDD"])
    inputs = [FRACTIONS[name] * conversion.FULL_SCALE for name in FRACTIONS]
    found = model_blocks.run_model(parameters, inputs, folder, "model_codes", trace=True, wake=True)
    trace = agreement.read_trace(folder / "model_codes_trace.txt")
    errors, fractions = [], []
    for number, (name, code) in enumerate(zip(FRACTIONS, found), 1):
        print(f"model_code_{name} = {code}")
        errors.append(int(code) - transistor[name])
        decided = agreement.transistor_decision(codes.read_wave(waves[name], required=("clk", "rrst", "cmp", "bp")),
                                                vdd, conversion.delay_cycles(), conversion.HELD_LEAD)
        model = agreement.model_decision(trace, number, decided.after)
        fractions.append(agreement.fraction_error(model, decided, conversion.LSB))
        print(f"model_fraction_error_{name}_lsb = {fractions[-1]:.4g}")
    print(f"model_error_lsb = {codes.worst(errors):.6g}")
    print(f"model_fraction_error_lsb = {codes.worst(fractions):.4g}")


def report_power(logs, vdd, stop):
    if not stop:
        return
    text, seconds = logs["convert_50"]
    power = -conversion.measured(text, "supply_avg") * vdd * 1e6
    print(f"active_power_uw = {power:.6g}")
    print(f"cpu_seconds_per_cycle = {seconds / (stop / conversion.PERIOD):.4g}")


if __name__ == "__main__":
    codes_alone = sys.argv[1:] == ["codes"]
    wanted = [] if codes_alone else sys.argv[1:]
    wanted = wanted or list(FRACTIONS)
    unknown = set(wanted) - set(FRACTIONS)
    if unknown:
        raise SystemExit(f"no conversion at {', '.join(sorted(unknown))}%; choose from {', '.join(FRACTIONS)} or codes")
    main(wanted, model=not codes_alone)
