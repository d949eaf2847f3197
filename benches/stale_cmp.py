"""Two conversions at 10% with start held: the first leaves cmp high, the second must not count it."""

import conversion

FRACTION = 0.10


def main():
    settings = conversion.environment()
    vdd = float(settings["SIGNOFF_VDD"])
    period = conversion.PERIOD
    second = (conversion.RESET_CYCLES + 1 + conversion.WAKE_CYCLES + conversion.CONVERSION_CYCLES) * period
    stop = second + (conversion.CONVERSION_CYCLES + 2) * period
    # cmp just before the second conversion's first strobe, half a cycle ahead of it
    before = second + (conversion.STROBE_CYCLE - 0.5) * period
    measures = [f"meas tran stale find v(xadc.cmp) at={before}", f"let stale_level = stale/{vdd}", "print stale_level"]
    path, wave = conversion.deck(settings, "stale", FRACTION * conversion.FULL_SCALE, stop, measures=measures, captures=2)
    log, _ = conversion.simulate([path])["stale"]
    first, following = conversion.codes_of(wave, vdd, 2)
    print(f"first_code = {first.code}")
    print(f"second_code = {following.code}")
    print(f"code_change = {following.code - first.code}")
    print(f"stale_level = {conversion.measured(log, 'stale_level'):.4g}")


if __name__ == "__main__":
    main()
