"""A 10% conversion with the comparator's SR latch forced high at the operating point, against a normal one."""

import conversion

FORCED = ".ic v(xadc.xcomparator.xlatch.qi)={vdd} v(xadc.xcomparator.xlatch.qbi)=0 v(xadc.cmp)={vdd}"


def main():
    settings = conversion.environment()
    vdd = float(settings["SIGNOFF_VDD"])
    vin = 0.1 * conversion.FULL_SCALE
    stop = conversion.window_end()
    normal, normal_wave = conversion.deck(settings, "normal", vin, stop, captures=1)
    forced, forced_wave = conversion.deck(settings, "forced", vin, stop, lines=[FORCED], captures=1)
    conversion.simulate([normal, forced])
    normal_code = conversion.code_of(normal_wave, vdd).code
    forced_code = conversion.code_of(forced_wave, vdd).code
    print(f"normal_code = {normal_code}")
    print(f"forced_code = {forced_code}")
    print(f"code_change = {forced_code - normal_code}")


if __name__ == "__main__":
    main()
