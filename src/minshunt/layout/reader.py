"""Generated device cells and their terminals"""

from dataclasses import dataclass, field

import klayout.db as db

from minshunt.errors import MinshuntError
from minshunt.kit import devices as kit
from minshunt.kit.layers import LABEL_PURPOSE, PIN_PURPOSE


@dataclass
class DeviceCell:
    """A generated device, flattened into the sheet's layout, with its terminals in the cell's own nm."""
    name: str
    kind: str
    cell: object
    box: db.Box
    parts: dict = field(default_factory=dict)


def _boxes(region):
    return sorted((polygon.bbox() for polygon in region.merged().each()), key=lambda box: (box.left, box.bottom))


def _wrong(name, kind, reason):
    return MinshuntError(f"cell {name} can't be read as a {kind}: {reason}")


def _mos(name, kind, layers):
    diff, tap, well = layers["diff"], layers["tap"], layers["nwell"]
    if diff.is_empty():
        raise _wrong(name, kind, "it has no diffusion")
    welled = not (diff & well).is_empty()
    if welled != (kind == "pfet"):
        raise _wrong(name, kind, "its diffusion lies in an n-well" if welled else "its diffusion lies outside any n-well")

    # Sort the first metal into source and drain stripes, the guard ring and the gate contacts
    metal = _boxes(layers["met1"])
    stripes = [box for box in metal if not diff.interacting(db.Region(box)).is_empty()]
    ring = [box for box in metal if box not in stripes and not tap.interacting(db.Region(box)).is_empty()]
    gates = [box for box in metal if box not in stripes and box not in ring]
    if len(stripes) < 2 or not gates:
        raise _wrong(name, kind, f"it has {len(stripes)} source and drain stripes and {len(gates)} gate contacts")
    middle = diff.bbox().center().y
    return {
        "stripes": sorted(stripes, key=lambda box: box.left),
        "ring_bottom": [box for box in ring if box.center().y < middle],
        "ring_top": [box for box in ring if box.center().y > middle],
        "gates_bottom": sorted((box for box in gates if box.center().y < middle), key=lambda box: box.left),
        "gates_top": sorted((box for box in gates if box.center().y > middle), key=lambda box: box.left),
    }


def _resistor(name, kind, layers):
    if not layers["diff"].is_empty() or layers["poly"].is_empty():
        raise _wrong(name, kind, "it is not a poly resistor without diffusion")
    pads = sorted(_boxes(layers["met1"]), key=lambda box: box.bottom)
    if len(pads) != 2:
        raise _wrong(name, kind, f"it has {len(pads)} first-metal pads, not two")
    return {"bottom": pads[0], "top": pads[-1], "poly": layers["poly"].bbox(), "implant": layers["psdm"].bbox()}


def _mim(name, kind, layers):
    upper = sorted(_boxes(layers["met4"]), key=lambda box: box.area(), reverse=True)
    lower = _boxes(layers["met3"])
    if layers["capm"].is_empty() or not upper or not lower:
        raise _wrong(name, kind, "it has no capacitor plate with third and fourth metal")
    return {"top": upper[0], "contact": upper[1:], "bottom": lower[0]}


def _pnp(name, kind, layers):
    diff, tap, well, li = layers["diff"], layers["tap"], layers["nwell"], layers["li"]
    emitters = _boxes(diff)
    if len(emitters) != 1 or well.is_empty() or not (diff - well).is_empty():
        raise _wrong(name, kind, "it has no single emitter inside an n-well")

    # The base contact is the tap inside the well, the collector the tap outside it
    contacts = {}
    for terminal, taps in (("base", tap & well), ("collector", tap - well)):
        rings = [polygon.bbox() for polygon in li.merged().each() if not taps.interacting(db.Region(polygon)).is_empty()]
        if len(rings) != 1:
            raise _wrong(name, kind, f"it has {len(rings)} {terminal} contacts")
        contacts[terminal] = rings[0]
    emitter = [box for box in _boxes(layers["met1"]) if box.contains(emitters[0].center())]
    if not emitter:
        raise _wrong(name, kind, "its emitter has no first-metal contact")
    if not (contacts["collector"].contains(contacts["base"].center()) and contacts["base"].contains(emitter[0].center())):
        raise _wrong(name, kind, "the collector, base and emitter are not nested")
    return {"emitter": emitter[0], "base": contacts["base"], "collector": contacts["collector"]}


READERS = {"nfet": _mos, "pfet": _mos, "resistor": _resistor, "mim": _mim, "pnp": _pnp}


def read_cell(sheet, name, path, model):
    """Copy a generated device into the sheet as its own flat cell and find its terminals by the kind of model."""
    kind = kit.kind(model)
    source = db.Layout()
    source.read(str(path))
    tops = [cell for cell in source.top_cells() if cell.name == name] or list(source.top_cells())
    if len(tops) != 1:
        raise MinshuntError(f"{path} holds no single top cell for {name}")
    tops[0].flatten(-1, True)
    cell = sheet.layout.create_cell(name)
    for index in source.layer_indexes():
        info = source.get_info(index)
        shapes = tops[0].shapes(index)

        # Leave out the generator's terminal labels, which would name every flattened copy's nets alike
        if info.datatype in (LABEL_PURPOSE, PIN_PURPOSE):
            continue
        if not shapes.is_empty():
            cell.shapes(sheet.layout.layer(info.layer, info.datatype)).insert(shapes)
    if cell.bbox().empty():
        raise MinshuntError(f"{path} holds no shapes for {name}")
    layers = {key: db.Region(cell.shapes(index)) for key, index in sheet.index.items()}
    return DeviceCell(name, kind, cell, cell.bbox(), READERS[kind](name, kind, layers))
