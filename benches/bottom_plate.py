"""Full-scale input: how far the bottom plate rises once the input gate lets go, up to the ramp release."""

import conversion


def main():
    settings = conversion.environment()
    half = float(settings["SIGNOFF_VDD"]) / 2
    stop = conversion.release_time() + 2 * conversion.PERIOD
    measures = [
        f"meas tran opened when v(xadc.smp)={half} fall=1",
        f"meas tran released when v(xadc.rrst)={half} fall=1",
        "meas tran bp_opened find v(xadc.bp) at=$&opened",
        "meas tran bp_peak max v(xadc.bp) from=$&opened to=$&released",
        "meas tran bp_lowest min v(xadc.bp) from=$&opened to=$&released",
        "meas tran bp_released find v(xadc.bp) at=$&released",
        "meas tran ramp_released find v(xadc.ramp) at=$&released",
        "let bp_rise_mv = (bp_peak - bp_opened)*1000",
        "let bp_lowest_mv = bp_lowest*1000",
        "let bp_ramp_mv = (bp_released - ramp_released)*1000",
        "let ramp_start_mv = ramp_released*1000",
        "print bp_rise_mv bp_lowest_mv bp_ramp_mv ramp_start_mv",
    ]
    path, _ = conversion.deck(settings, "bottom_plate", conversion.FULL_SCALE, stop,
                              saves=["v(xadc.smp)", "v(xadc.bp)", "v(xadc.ramp)"], measures=measures)
    log, _ = conversion.simulate([path])["bottom_plate"]
    for name in ("bp_rise_mv", "bp_lowest_mv", "bp_ramp_mv", "ramp_start_mv"):
        print(f"{name} = {conversion.measured(log, name):.6g}")


if __name__ == "__main__":
    main()
