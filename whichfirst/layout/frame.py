# Rails, wells, implants, taps and boundary


def draw(assembly):
    tech, rule, canvas = assembly.tech, assembly.rule, assembly.canvas
    width, dbu = assembly.width, rule.to_dbu
    for name, rail in tech["rails"].items():
        canvas.box("Metal1", 0, dbu(rail["y0"]), width, dbu(rail["y1"]), name)
        canvas.box("Metal1_pin", 0, dbu(rail["y0"]), width, dbu(rail["y1"]))
        canvas.text("Metal1_text", name, width // 2, dbu(rail["centre"]))

    # wells and implants reach past the sides as in the kit's cells
    well = tech["nwell"]
    canvas.box("NWell", -dbu(well["extension_left"]), dbu(well["y0"]), width + dbu(well["extension_right"]),
               dbu(well["y1"]))
    for part in tech["psd"].values():
        canvas.box("pSD", -dbu(part["extension_left"]), dbu(part["y0"]), width + dbu(part["extension_right"]),
                   dbu(part["y1"]))

    for tap in tech["taps"].values():
        canvas.box("Activ", -dbu(tap["extension_left"]), dbu(tap["y0"]), width + dbu(tap["extension_right"]),
                   dbu(tap["y1"]))
        x, size = dbu(tap["contact_offset"]), dbu(tap["contact_size"])
        while x + size <= width:
            canvas.box("Cont", x, dbu(tap["contact_y0"]), x + size, dbu(tap["contact_y1"]))
            x += dbu(tap["contact_pitch"])

    canvas.box("prBoundary", 0, 0, width, assembly.height)
