# ------------------------------------------------------------------------------
# devices.py     terminal shapes of Magic's generated devices
# ------------------------------------------------------------------------------

import hashlib
import json
import os
from dataclasses import dataclass
from pathlib import Path

from .geometry import GRID_NM, Rect
from .magic import MagicError, run_magic, _words

LAMBDA_NM = 10         # one .mag unit when the file gives no magscale

# part of every probe's file name, so that terminals read by an older reader
# are probed again
READER = "r3"


@dataclass(frozen=True)
class DeviceShape:
    """Terminals of one generated device, in its own coordinates."""
    device: str
    params: tuple
    bbox: Rect
    terminals: dict     # role -> list of Rect, sorted by x then y

    def one(self, role):
        shapes = self.terminals.get(role, [])
        if len(shapes) != 1:
            raise MagicError(f"{self.device}: expected one '{role}' terminal, "
                             f"found {len(shapes)}")
        return shapes[0]


def read_mag(path):
    """Layer name -> list of Rect (nm) from a .mag file."""
    layers = {}
    current = None
    properties = {}
    unit = LAMBDA_NM
    for line in Path(path).read_text().splitlines():
        if line.startswith("<< ") and line.endswith(" >>"):
            current = line[3:-3]
            continue
        words = line.split()
        # Magic drops magscale 1 2 from a cell that fits the 10 nm grid
        if current is None and words[:1] == ["magscale"] and len(words) == 3:
            unit = LAMBDA_NM * int(words[1]) // int(words[2])
            if unit % GRID_NM:
                raise MagicError(f"{path}: magscale {words[1]} {words[2]} is off "
                                 f"the {GRID_NM} nm grid")
        if current and words and words[0] == "rect" and len(words) == 5:
            x0, y0, x1, y1 = (int(word) * unit for word in words[1:])
            layers.setdefault(current, []).append(Rect(x0, y0, x1, y1))
        elif current == "properties" and words[:2] == ["string", "FIXED_BBOX"]:
            properties["FIXED_BBOX"] = Rect(*(int(w) * unit for w in words[2:6]))
    return layers, properties


def _touches(a, b):
    return a.x0 <= b.x1 and b.x0 <= a.x1 and a.y0 <= b.y1 and b.y0 <= a.y1


def _metal_over(layers, via):
    pieces = [rect for rect in layers.get("metal1", [])
              if _touches(rect, via.grow(70))]
    if not pieces:
        raise MagicError(f"no metal 1 over contact at {via}")
    box = pieces[0]
    for piece in pieces[1:]:
        box = box.union(piece)
    return box


def _classify(layers):
    """Sort the metal 1 over each local-interconnect via by what lies below,
    and add the plates of a MiM device."""
    roles = {"diffusion": [], "gate": [], "resistor": []}
    diff = layers.get("ndiffc", []) + layers.get("pdiffc", [])
    poly = layers.get("polycont", [])
    xpoly = layers.get("xpolycontact", [])
    for via in layers.get("viali", []):
        if any(_touches(via, cut) for cut in diff):
            roles["diffusion"].append(_metal_over(layers, via))
        elif any(_touches(via, cut) for cut in poly):
            roles["gate"].append(_metal_over(layers, via))
        elif any(_touches(via, cut) for cut in xpoly):
            roles["resistor"].append(_metal_over(layers, via))
    for role in roles:
        roles[role] = sorted(set(roles[role]), key=lambda r: (r.x0, r.y0))
    roles.update(_plates(layers))
    return {role: shapes for role, shapes in roles.items() if shapes}


def _bound(rects):
    box = rects[0]
    for rect in rects[1:]:
        box = box.union(rect)
    return box


def _plates(layers):
    """Extent of each plate of a MiM device, with the metal 4 over its contacts."""
    contact = layers.get("mimcapcontact", [])
    vias = layers.get("via3", [])
    if not contact or not vias:
        return {}
    metal4 = layers.get("metal4", [])
    top = contact + [r for r in metal4 if any(_touches(r, cut) for cut in contact)]
    bottom = vias + [r for r in metal4 if any(_touches(r, cut) for cut in vias)]
    return {
        "capacitor": [_bound(layers.get("mimcap", []) + contact)],
        "top":       [_bound(top)],
        "bottom":    [_bound(bottom)],
        "plate":     [_bound(layers.get("metal3", []) + vias)],
    }


def probe(kit, requests, folder):
    """Generate each (device, params) once in Magic and read its terminals."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    keys = {}
    for device, params in requests:
        text = f"{READER} {device} {_words(params)}"
        keys[(device, tuple(params.items()))] = (
            hashlib.sha1(text.encode()).hexdigest()[:10], device, params)

    missing = [item for item in keys.values()
               if not (folder / f"{item[0]}.json").is_file()]
    if missing:
        lines = ["snap internal", "drc off", "load probe -silent"]
        for tag, device, params in missing:
            lines += ["box 0 0 0 0",
                      f"magic::gencell sky130::{device} g{tag} {_words(params)}",
                      f"cellname rename [instance list celldef g{tag}] probe_{tag}",
                      f"set def [instance list celldef g{tag}]",
                      f"set f [open {folder}/{tag}.name w]",
                      "puts $f $def", "close $f"]
        lines += [f"cd {folder}", "writeall force", "quit -noprompt"]
        script = folder / "probe.tcl"
        script.write_text("\n".join(lines) + "\n")
        # Each generated cell is renamed after its probe, as in Layout.device.
        # A probe cell left by an older reader can still hold a cell of the
        # generator's own name at the same place, which Magic refuses to
        # place twice, so it is removed.
        (folder / "probe.mag").unlink(missing_ok=True)
        run_magic(kit, script, folder)
        for tag, device, params in missing:
            name = (folder / f"{tag}.name").read_text().strip()
            layers, properties = read_mag(folder / f"{name}.mag")
            bbox = properties.get("FIXED_BBOX")
            if bbox is None:
                everything = [r for layer, rects in layers.items()
                              if layer != "checkpaint" for r in rects]
                bbox = everything[0]
                for rect in everything[1:]:
                    bbox = bbox.union(rect)
            terminals = _classify(layers)
            record = {"device": device, "params": params,
                      "bbox": list(bbox.__dict__.values()),
                      "terminals": {role: [list(r.__dict__.values()) for r in rects]
                                    for role, rects in terminals.items()}}
            # the record is the cache key, so it appears whole or not at all
            partial = folder / f"{tag}.json.partial"
            partial.write_text(json.dumps(record, indent=1))
            os.replace(partial, folder / f"{tag}.json")

    shapes = {}
    for key, (tag, device, params) in keys.items():
        record = json.loads((folder / f"{tag}.json").read_text())
        shapes[key] = DeviceShape(
            device=device, params=key[1], bbox=Rect(*record["bbox"]),
            terminals={role: [Rect(*r) for r in rects]
                       for role, rects in record["terminals"].items()})
    return shapes


def shape_of(shapes, device, params):
    return shapes[(device, tuple(params.items()))]
