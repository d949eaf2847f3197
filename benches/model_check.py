"""The model against one transistor conversion at two inputs that no CI bench uses (outside CI)."""

from pathlib import Path

import conversion
import model_blocks
from measure import agreement, codes

FRACTIONS = {"30": 0.30, "90": 0.90}


def main():
    settings = conversion.environment()
    vdd = float(settings["SIGNOFF_VDD"])
    folder = Path(settings["SIGNOFF_DIR"])
    decks, waves = [], {}
    for name, fraction in FRACTIONS.items():
        path, waves[name] = conversion.deck(settings, f"check_{name}", fraction * conversion.FULL_SCALE,
                                            conversion.window_end(), captures=1, plate=True)
        decks.append(path)
    logs = conversion.simulate(decks + model_blocks.first_decks(settings))

    parameters = model_blocks.characterise(settings, logs)
    inputs = [fraction * conversion.FULL_SCALE for fraction in FRACTIONS.values()]
    found = model_blocks.run_model(parameters, inputs, folder, "check_codes", trace=True, wake=True)
    trace = agreement.read_trace(folder / "check_codes_trace.txt")
    for number, ((name, wave), model) in enumerate(zip(waves.items(), found), 1):
        whole = codes.read_wave(wave, required=("clk", "rrst", "cmp", "bp"))
        transistor = conversion.code_of(wave, vdd).code
        decided = agreement.transistor_decision(whole, vdd, conversion.delay_cycles(), conversion.HELD_LEAD)
        fraction = agreement.fraction_error(agreement.model_decision(trace, number, decided.after), decided,
                                            conversion.LSB)
        print(f"code_{name} = {transistor}")
        print(f"model_code_{name} = {model}")
        print(f"model_error_{name}_lsb = {int(model) - transistor}")
        print(f"model_fraction_error_{name}_lsb = {fraction:.4g}")


if __name__ == "__main__":
    main()
