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


def thresholds(liberty):
    """Trip points and derate from the library header, before the first cell."""
    liberty = Path(liberty)
    if not liberty.is_file():
        raise KitLibError(f"{liberty}: Liberty file missing")
    head = liberty.read_text(errors="replace").split("cell (", 1)[0]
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
