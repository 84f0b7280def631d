# Trip points of the kit's Liberty files

import os
import re
from dataclasses import dataclass, fields
from pathlib import Path

LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"


class KitLibError(RuntimeError):
    pass


@dataclass(frozen=True)
class Thresholds:
    """Trip points of a Liberty file in percent of VDD, and its slew derate."""
    slew_lower_threshold_pct_rise: float
    slew_upper_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float

    def ramp(self, transition, rises):
        """Rail-to-rail time of a linear input whose Liberty transition is given."""
        if rises:
            span = self.slew_upper_threshold_pct_rise - self.slew_lower_threshold_pct_rise
        else:
            span = self.slew_upper_threshold_pct_fall - self.slew_lower_threshold_pct_fall
        return transition * self.slew_derate_from_library / (span / 100)

    def delay_points(self, input_rises, output_rises):
        """Input and output trip points of a delay, in percent of VDD."""
        return ((self.input_threshold_pct_rise if input_rises else self.input_threshold_pct_fall),
                (self.output_threshold_pct_rise if output_rises else self.output_threshold_pct_fall))


def path(corner, environ=os.environ):
    """The kit's sg13g2_stdcell Liberty file of a corner."""
    if not environ.get("PDK_ROOT"):
        raise KitLibError("PDK_ROOT is not set")
    return Path(environ["PDK_ROOT"]) / LIBERTY.format(corner=corner)


def header(liberty):
    liberty = Path(liberty)
    if not liberty.is_file():
        raise KitLibError(f"{liberty}: Liberty file missing")
    return liberty.read_text(errors="replace").split("cell (", 1)[0]


def thresholds(liberty):
    """Trip points and derate from the library header, before the first cell."""
    head = header(liberty)
    values = {}
    for field in fields(Thresholds):
        match = re.search(rf"^\s*{field.name}\s*:\s*([0-9.eE+-]+)\s*;", head, re.MULTILINE)
        if not match:
            raise KitLibError(f"{liberty}: no {field.name} in the library header")
        values[field.name] = float(match.group(1))
    spans = [values[f"slew_upper_threshold_pct_{edge}"] - values[f"slew_lower_threshold_pct_{edge}"]
             for edge in ("rise", "fall")]
    if min(spans) <= 0 or values["slew_derate_from_library"] <= 0:
        raise KitLibError(f"{liberty}: slew thresholds or derate out of order")
    return Thresholds(**values)


@dataclass(frozen=True)
class Template:
    """A table template of a Liberty file: its variables and index values."""
    name: str
    variables: tuple
    indices: tuple


UNITS = {"time_unit": ("time", {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}),
         "capacitive_load_unit": ("capacitance", {"ff": 1e-15, "pf": 1e-12}),
         "leakage_power_unit": ("power", {"pw": 1e-12, "nw": 1e-9, "uw": 1e-6}),
         "voltage_unit": ("voltage", {"mv": 1e-3, "v": 1.0})}


def templates(liberty):
    """The lu_table_template and power_lut_template groups of the library header."""
    found = {}
    text = header(liberty)
    for match in re.finditer(r"(?:lu_table_template|power_lut_template)\s*\(\s*(\w+)\s*\)\s*"
                             r"\{(.*?)\}", text, re.DOTALL):
        name, body = match.group(1), match.group(2)
        variables = tuple(re.findall(r"variable_\d\s*:\s*(\w+)\s*;", body))
        indices = []
        for number in range(1, len(variables) + 1):
            index = re.search(rf"index_{number}\s*\(\s*\"([^\"]*)\"\s*\)\s*;", body)
            if not index:
                raise KitLibError(f"{liberty}: template {name} has no index_{number}")
            try:
                values = tuple(float(word) for word in index.group(1).split(","))
            except ValueError:
                raise KitLibError(f"{liberty}: template {name} index_{number} is not a list "
                                  f"of numbers") from None
            if any(later <= earlier for earlier, later in zip(values, values[1:])):
                raise KitLibError(f"{liberty}: template {name} index_{number} does not rise")
            indices.append(values)
        if not variables:
            raise KitLibError(f"{liberty}: template {name} has no variables")
        found[name] = Template(name, variables, tuple(indices))
    if not found:
        raise KitLibError(f"{liberty}: no table templates in the library header")
    return found


def units(liberty):
    """Time, capacitance, leakage power and voltage units of a Liberty file, in SI."""
    text = header(liberty)
    found = {}
    for key, (kind, scales) in UNITS.items():
        match = (re.search(rf"^\s*{key}\s*\(\s*([0-9.]+)\s*,\s*(\w+)\s*\)\s*;", text, re.MULTILINE)
                 or re.search(rf"^\s*{key}\s*:\s*\"?\s*([0-9.]+)\s*(\w+)\"?\s*;", text,
                              re.MULTILINE))
        if not match:
            raise KitLibError(f"{liberty}: no {key} in the library header")
        scale = scales.get(match.group(2).lower())
        if scale is None:
            raise KitLibError(f"{liberty}: {key} has the unknown unit {match.group(2)}")
        found[kind] = float(match.group(1)) * scale
    return found
