"""A 10% conversion with the comparator's SR latch forced high at the operating point, against a normal one."""

import re
from pathlib import Path

import conversion


def forced_lines(netlist):
    """The .ic that sets the SR latch high. An extracted comparator is flat, so its xlatch.qi is xlatch_qi."""
    text = Path(netlist).read_text()
    flat = re.search(r"(?im)^\.subckt\s+comparator\b(?:(?!^\.ends).)*\bxlatch_qi\b", text, re.S | re.M)
    inner = "xadc.xcomparator.xlatch" + ("_" if flat else ".")
    return f".ic v({inner}qi)={{vdd}} v({inner}qbi)=0 v(xadc.cmp)={{vdd}}"


def main():
    settings = conversion.environment()
    vdd = float(settings["SIGNOFF_VDD"])
    vin = 0.1 * conversion.FULL_SCALE
    stop = conversion.window_end()
    normal, normal_wave = conversion.deck(settings, "normal", vin, stop, captures=1)
    forced, forced_wave = conversion.deck(settings, "forced", vin, stop, lines=[forced_lines(settings["SIGNOFF_NETLIST"])], captures=1)
    conversion.simulate([normal, forced])
    normal_code = conversion.code_of(normal_wave, vdd).code
    forced_code = conversion.code_of(forced_wave, vdd).code
    print(f"normal_code = {normal_code}")
    print(f"forced_code = {forced_code}")
    print(f"code_change = {forced_code - normal_code}")


if __name__ == "__main__":
    main()
