# Cell assembly from its recipe

from pathlib import Path

from whichfirst import cdl, devices as kit_devices, recipe as recipes, template
from whichfirst.layout import activ, diffusion, frame, gates, parts, pins, placement, wiring
from whichfirst.layout.canvas import Canvas
from whichfirst.layout.rules import LayoutError, Rules


def finger_devices(schematic):
    """Terminals and size of every finger, named as in the recipe."""
    found = {}
    for finger, (name, _) in recipes.finger_names(schematic["devices"]).items():
        device = dict(schematic["devices"][name])
        device["w"] = device["w"] / device["nf"]
        found[finger] = device
    return found


class Assembly:
    """Places a cell's devices in columns and wires them from its recipe."""

    def __init__(self, cell, tech, schematic, recipe, drawn):
        self.cell = cell
        self.tech = tech
        self.rule = Rules(tech)
        self.schematic = schematic
        self.recipe = recipe
        self.devices = finger_devices(schematic)
        self.canvas = Canvas(cell, tech)
        self.site = self.rule.to_dbu(tech["cell"]["site_width"])
        self.height = self.rule.to_dbu(tech["cell"]["height"])
        self.parts = {}
        for name, (path, _) in drawn.items():
            nf = schematic["devices"][name]["nf"]
            for part in parts.fingers(cell, name, path, nf, self.canvas.layers, self.canvas.layout.dbu):
                self.parts[part.name] = part
        self.generators = ", ".join(sorted({generator for _, generator in drawn.values()}))
        self.column_of = {name: k for k, column in enumerate(recipe.columns) for name in column}

    def run(self):
        diffusion.share(self)
        placement.rows_y(self)
        placement.slots(self)
        wiring.levels(self)
        placement.place(self)
        activ.draw(self)
        gates.draw(self)
        wiring.draw_contacts(self)
        wiring.draw_middle(self)
        wiring.draw_row_wires(self)
        frame.draw(self)
        pins.draw(self)
        self.canvas.check_shorts()
        return self.canvas.layout


def check_sizing(cell, sizing, schematic):
    """The sizing table and the hand schematic must name the same devices and sizes."""
    table = {device["name"]: device for device in sizing}
    extra = sorted(set(table) - set(schematic["devices"]))
    missing = sorted(set(schematic["devices"]) - set(table))
    if extra or missing:
        parts = []
        if extra:
            parts.append(f"{', '.join(extra)} only in the sizing table")
        if missing:
            parts.append(f"{', '.join(missing)} only in the schematic")
        raise LayoutError(f"{cell}: {'; '.join(parts)}")
    for name, device in schematic["devices"].items():
        row = table[name]
        ours = (row["type"], round(row["w"], 4), round(row["l"], 4), row["nf"], row.get("m", 1))
        theirs = (device["type"], round(device["w"], 4), round(device["l"], 4), device["nf"], device["m"])
        if ours != theirs:
            raise LayoutError(f"{cell}: {name} is {describe(ours)} in the sizing table and {describe(theirs)} "
                              "in the schematic")


def describe(size):
    kind, w, l, nf, m = size
    return f"{kind} W/L {w}/{l} nf {nf} m {m}"


def build(cell, out=None, generator="magic", cells_dir="cells", build_dir="build",
          template_path="tech/template.toml", reports_dir="reports", config=cdl.CONFIG):
    tech = template.load(template_path)
    schematic = cdl.read(Path(cells_dir) / cell / f"{cell}.cdl", cell, template_path, config)
    sizing = kit_devices.load_sizing(cell, cells_dir, tech)
    check_sizing(cell, sizing, schematic)
    recipe = recipes.load(cell, schematic, cells_dir)
    sizing, drawn = kit_devices.generate(cell, Path(build_dir) / "devices" / cell, generator, cells_dir, tech)
    assembly = Assembly(cell, tech, schematic, recipe, drawn)
    layout = assembly.run()
    out = Path(out or Path(build_dir) / "gds" / f"{cell}.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    kit_devices.write_report(cell, sizing, drawn, Path(reports_dir) / "devices" / f"{cell}.csv")
    return out, assembly
