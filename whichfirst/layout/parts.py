# Device import, one part a finger

from dataclasses import dataclass

import klayout.db as db

from whichfirst.layout.rules import LayoutError

FAR = 1 << 40


@dataclass
class Finger:
    """One gate of a kit device, moved so that its gate centre is at x = 0 and its Activ starts at y = 0.

    w is the height of the diffusion at the contacts; a device narrower than its contacts need has a
    narrower channel, channel high and starting channel_y above the diffusion's lowest edge."""
    name: str
    w: int
    l: int
    contacts: dict
    metal: dict
    channel: int = 0
    channel_y: int = 0


def read_regions(cell, path, layers, layout_dbu):
    source = db.Layout()
    try:
        source.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{cell}: unreadable device GDS {path}: {error}") from None
    top = source.top_cell()
    if top is None:
        raise LayoutError(f"{cell}: device GDS {path} holds no cell")
    scale = source.dbu / layout_dbu
    regions = {}
    for layer in ("Activ", "GatPoly", "Cont", "Metal1"):
        index = source.find_layer(*layers[layer])
        shapes = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
        regions[layer] = shapes.merged().transformed(db.ICplxTrans(scale))
    return regions


def side_boxes(region, low, high, centre):
    """Boxes of a region whose centres lie between two x, split at the gate centre."""
    found = {"left": [], "right": []}
    for polygon in region.each():
        box = polygon.bbox()
        x = box.center().x
        if low < x < high:
            found["left" if x < centre else "right"].append(box)
    return found


def fingers(cell, name, path, nf, layers, layout_dbu):
    """Split a device drawn with nf gates into nf fingers, left to right."""
    regions = read_regions(cell, path, layers, layout_dbu)
    gates = sorted((polygon.bbox() for polygon in (regions["Activ"] & regions["GatPoly"]).each()),
                   key=lambda box: box.left)
    if len(gates) != nf:
        raise LayoutError(f"{cell}: device {name} in {path} has {len(gates)} gates, not {nf}")
    activ = regions["Activ"].bbox()
    found = []
    for k, gate in enumerate(gates):
        low = gates[k - 1].center().x if k else -FAR
        high = gates[k + 1].center().x if k + 1 < nf else FAR
        move = db.Trans(-gate.center().x, -activ.bottom)
        contacts = side_boxes(regions["Cont"], low, high, gate.center().x)
        metal = side_boxes(regions["Metal1"], low, high, gate.center().x)
        contacts = {side: [box.transformed(move) for box in boxes] for side, boxes in contacts.items()}
        metal = {side: [box.transformed(move) for box in boxes] for side, boxes in metal.items()}
        finger = name if nf == 1 else f"{name}.{k}"
        found.append(Finger(finger, activ.height(), gate.width(), contacts, metal,
                            gate.height(), gate.bottom - activ.bottom))
    return found
