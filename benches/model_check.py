"""The model against one transistor conversion at two inputs that no CI bench uses (outside CI)."""

import conversion
import model_blocks

FRACTIONS = {"30": 0.30, "90": 0.90}


def main():
    settings = conversion.environment()
    vdd = float(settings["SIGNOFF_VDD"])
    decks, waves = [], {}
    for name, fraction in FRACTIONS.items():
        path, waves[name] = conversion.deck(settings, f"check_{name}", fraction * conversion.FULL_SCALE,
                                            conversion.window_end(), captures=1)
        decks.append(path)
    logs = conversion.simulate(decks + model_blocks.first_decks(settings))

    parameters = model_blocks.characterise(settings, logs)
    inputs = [fraction * conversion.FULL_SCALE for fraction in FRACTIONS.values()]
    found = model_blocks.run_model(parameters, inputs, settings["SIGNOFF_DIR"], "check_codes", wake=True)
    for (name, wave), model in zip(waves.items(), found):
        transistor = conversion.code_of(wave, vdd).code
        print(f"code_{name} = {transistor}")
        print(f"model_code_{name} = {model}")
        print(f"model_error_{name}_lsb = {int(model) - transistor}")


if __name__ == "__main__":
    main()
