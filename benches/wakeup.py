"""Start from power-down: the first conversion against the one that follows, 50% input."""

import conversion

START_CYCLE = 10


def main():
    settings = conversion.environment()
    vdd = float(settings["SIGNOFF_VDD"])
    period = conversion.PERIOD
    start = START_CYCLE * period
    second = (START_CYCLE + 1 + conversion.WAKE_CYCLES + conversion.CONVERSION_CYCLES) * period
    stop = second + (conversion.CONVERSION_CYCLES + 2) * period
    half = vdd / 2
    lines = [f"Vstart starts 0 PWL(0 0 {start} 0 {start + 100e-12} {{vdd}})"]
    measures = [
        f"meas tran started when v(start)={half} rise=1",
        f"meas tran done when v(ready)={half} rise=1",
        f"meas tran released_first when v(xadc.rrst)={half} fall=1",
        f"meas tran released_second when v(xadc.rrst)={half} fall=2",
        "meas tran pbias_first find v(xadc.pbias) at=$&released_first",
        "meas tran pbias_second find v(xadc.pbias) at=$&released_second",
        "let first_conversion_us = (done - started)*1e6",
        "let pbias_error_mv = (pbias_first - pbias_second)*1000",
        "print first_conversion_us pbias_error_mv",
    ]
    path, wave = conversion.deck(settings, "wakeup", 0.5 * conversion.FULL_SCALE, stop, lines=lines,
                                 saves=["v(start)", "v(xadc.pbias)"], measures=measures, start_source=False, captures=2)
    log, _ = conversion.simulate([path])["wakeup"]

    first, following = conversion.codes_of(wave, vdd, 2)
    print(f"first_code = {first.code}")
    print(f"second_code = {following.code}")
    print(f"code_error_lsb = {first.code - following.code}")
    for name in ("first_conversion_us", "pbias_error_mv"):
        print(f"{name} = {conversion.measured(log, name):.6g}")


if __name__ == "__main__":
    main()
