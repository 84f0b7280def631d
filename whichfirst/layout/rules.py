# Kit rules in database units

import math


class LayoutError(RuntimeError):
    pass


def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LayoutError(f"the template gives {what} as {value!r}, not a finite number")
    return value


class Rules:
    """Rule values of the template in database units; area rules in square database units."""

    def __init__(self, tech):
        self.dbu = tech["cell"]["dbu"]
        self.table = tech["rules"]
        self.areas = set(tech["rule_units"]["area_um2"])

    def to_dbu(self, microns, what="a length"):
        return int(round(finite(microns, what) / self.dbu))

    def __getattr__(self, name):
        if name.startswith("__") or name in ("table", "areas", "dbu"):
            raise AttributeError(name)
        try:
            value = self.table[name]
        except KeyError:
            raise LayoutError(f"the template has no rule {name}") from None
        if name in self.areas:
            return int(round(finite(value, f"rule {name}") / self.dbu ** 2))
        return self.to_dbu(value, f"rule {name}")

    def snap_up(self, value):
        return -(-value // self.grid) * self.grid

    # derived sizes

    def landing(self):
        """First metal under a Via1."""
        return self.V1_a + 2 * self.V1_c1

    def pad_width(self):
        """Poly of a gate contact."""
        return self.Cnt_a + 2 * self.Cnt_d

    def pin_side(self):
        """Least distance from a cell side to a pin's first metal.

        The router may centre a Via1 on the edge of a pin, so its landing reaches half a landing
        past the pin and must still keep half the first-metal spacing from the side."""
        return self.snap_up(self.landing() // 2 + self.M1_b // 2)

    def metal_pad_width(self):
        return max(self.landing(), self.snap_up(math.isqrt(self.M1_d)))

    def pad_height(self):
        """First metal over a gate contact: a Via1 landing that also meets the area rule."""
        return max(self.landing(), self.snap_up(-(-self.M1_d // self.metal_pad_width())))

    def area_height(self, width):
        """Least height of a first-metal box of this width."""
        return self.snap_up(-(-self.M1_d // width))
