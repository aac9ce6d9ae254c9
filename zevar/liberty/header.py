# ---------------------------------------------------------------------------
#  header.py               units and thresholds of the shipped Liberty
# ---------------------------------------------------------------------------

import re
from dataclasses import dataclass

from zevar.cells import bench
from zevar.liberty.reader import CAPACITANCE_UNITS, TIME_UNITS, LibertyError

HEADER_STRINGS = (
    "delay_model",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
)
HEADER_NUMBERS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)


@dataclass(frozen=True)
class Header:
    strings: dict
    numbers: dict
    capacitance_value: float
    capacitance_unit: str
    technology: str

    @property
    def time_per_ns(self):
        return TIME_UNITS[self.strings["time_unit"]]

    @property
    def capacitance_per_pf(self):
        return CAPACITANCE_UNITS[self.capacitance_unit] / self.capacitance_value


def header_text(path):
    # header only, so that no table of the kit is ever read
    lines = []
    with open(path) as handle:
        for line in handle:
            if re.match(r"\s*cell\s*\(", line):
                break
            lines.append(line)
    return "".join(lines)


def parse_header(text, where="header"):
    strings, numbers = {}, {}
    for name in HEADER_STRINGS + HEADER_NUMBERS:
        found = re.findall(rf"^\s*{name}\s*:\s*(.*?)\s*;", text, re.M)
        if len(found) != 1:
            raise LibertyError(f"{where} has {len(found)} {name} attributes, expected one")
        value = found[0].strip('"')
        if name in HEADER_STRINGS:
            strings[name] = value
        else:
            try:
                numbers[name] = float(value)
            except ValueError as error:
                raise LibertyError(f"{where}: {name} '{value}' is not a number") from error
    load = re.findall(r"^\s*capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*\"?(\w+)\"?\s*\)",
                      text, re.M)
    if len(load) != 1:
        raise LibertyError(f"{where} has {len(load)} capacitive_load_unit attributes, expected one")
    technology = re.findall(r"^\s*technology\s*\(\s*\"?(\w+)\"?\s*\)", text, re.M)
    if len(technology) != 1:
        raise LibertyError(f"{where} has {len(technology)} technology attributes, expected one")
    header = Header(strings, numbers, float(load[0][0]), load[0][1].lower(), technology[0])
    if header.strings["time_unit"] not in TIME_UNITS:
        raise LibertyError(f"{where}: time unit {header.strings['time_unit']} is not one "
                           f"Zevar writes")
    if header.capacitance_unit not in CAPACITANCE_UNITS or header.capacitance_value <= 0:
        raise LibertyError(f"{where}: capacitance unit {load[0]} is not one Zevar writes")
    _check_thresholds(header, where)
    return header


def _check_thresholds(header, where):
    # The tables hold what the bench measured, so the header must say the same.
    lower = 50.0 * (1.0 - bench.SLEW_SHARE)
    expected = {
        "input_threshold_pct_rise": 50.0, "input_threshold_pct_fall": 50.0,
        "output_threshold_pct_rise": 50.0, "output_threshold_pct_fall": 50.0,
        "slew_lower_threshold_pct_rise": lower, "slew_lower_threshold_pct_fall": lower,
        "slew_upper_threshold_pct_rise": 100.0 - lower,
        "slew_upper_threshold_pct_fall": 100.0 - lower,
        "slew_derate_from_library": 1.0,
    }
    for name, value in expected.items():
        if abs(header.numbers[name] - value) > 1e-9:
            raise LibertyError(f"{where}: {name} is {header.numbers[name]:g}, but the bench "
                               f"measures at {value:g}")
