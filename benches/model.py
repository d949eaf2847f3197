"""The real-number model at one corner: its parameters from block simulations, then INL and DNL over every code, converted back to back and each from sleep."""

from pathlib import Path

import numpy as np

import conversion
import model_blocks
from measure import linearity, model_fit

POINTS_PER_CODE = 16


def main():
    settings = conversion.environment()
    folder = Path(settings["SIGNOFF_DIR"])
    parameters = model_blocks.characterise(settings, fine=True)
    for name, value in model_fit.describe(parameters).items():
        print(f"{name} = {value:.6g}")

    # One input every sixteenth of a nominal code, from below code 0 to above code 255
    lsb = model_fit.describe(parameters)["ramp_slope_mv_us"] * 1e3 * conversion.PERIOD
    step = lsb / POINTS_PER_CODE
    inputs = -4 * lsb + step * np.arange(int(264 * POINTS_PER_CODE))
    codes = model_blocks.run_model(parameters, inputs, folder, "model_sweep")
    inl, dnl, fitted_lsb, levels = linearity.inl_dnl(inputs, codes)
    np.savetxt(folder / "model_inl.txt", np.column_stack([np.arange(1, 256), levels, inl, np.append(dnl, np.nan)]),
               header="code transition_v inl_lsb dnl_lsb", fmt="%.6g")

    np.savetxt(folder / "model_latch.txt", np.column_stack([parameters.overdrives, parameters.delays]),
               header="overdrive_v delay_s", fmt="%.6g")

    print(f"inl_lsb = {abs(linearity.worst(inl)):.4g}")
    print(f"inl_signed_lsb = {linearity.worst(inl):.4g}")
    print(f"dnl_lsb = {abs(linearity.worst(dnl)):.4g}")
    print(f"lsb_mv = {fitted_lsb * 1e3:.5g}")
    print(f"gain_error_pct = {100 * (fitted_lsb / conversion.LSB - 1):.4g}")
    print(f"zero_scale_error_lsb = {(levels[0] - 0.5 * conversion.LSB) / conversion.LSB:.4g}")

    # The same inputs, each the first conversion after power-down, as the macro is used between
    # sleeps, so every sample steps from the reset ramp
    codes = model_blocks.run_model(parameters, inputs, folder, "model_wake", wake=True)
    inl, dnl, fitted_lsb, levels = linearity.inl_dnl(inputs, codes)
    np.savetxt(folder / "model_wake_inl.txt", np.column_stack([np.arange(1, 256), levels, inl, np.append(dnl, np.nan)]),
               header="code transition_v inl_lsb dnl_lsb", fmt="%.6g")
    print(f"inl_wake_lsb = {abs(linearity.worst(inl)):.4g}")
    print(f"inl_wake_signed_lsb = {linearity.worst(inl):.4g}")
    print(f"dnl_wake_lsb = {abs(linearity.worst(dnl)):.4g}")


if __name__ == "__main__":
    main()
