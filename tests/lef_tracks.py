"""Which sky130hd routing tracks a row cell's LEF abstract leaves open (issue 9, item 2).

A cell's internal metal is every RECT of its OBS and of its signal pins (VPWR and VGND are the
rails). On sky130hd the met1 tracks run horizontally at y = 0.17 + 0.34 k um; six of them (k = 1
to 6) lie between the rails. A 0.14 um wire on a track keeps 0.14 um from other metal, so a track is
cut by any met1 shape that reaches into (y - 0.21, y + 0.21); a shape that ends exactly 0.21 from
the track leaves it open. met2 inside a row cell is counted by shape (no kit logic cell has any).
Anything the reader cannot parse raises ValueError: a garbled or empty abstract is never "open".
"""

import re

MET1_PITCH, MET1_OFFSET, WIRE, SPACE = 0.34, 0.17, 0.14, 0.14
RAILS = ("VPWR", "VGND")
NUMBER = r"-?\d+(?:\.\d+)?"


def internal_shapes(text, cell):
    """{layer: [(x1, y1, x2, y2), ...]} of cell's OBS and signal pins; rails left out."""
    body = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    if not body:
        raise ValueError(f"no MACRO {cell} ... END {cell} in the LEF")
    shapes, owner, layer = {}, None, None
    for raw in body.group(1).splitlines():
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        words = line.rstrip(";").split()
        if words[0] == "PIN":
            owner = words[1]
        elif words[0] == "OBS":
            owner = "OBS"
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            if len(words) != 5 or not all(re.fullmatch(NUMBER, w) for w in words[1:]) or layer is None:
                raise ValueError(f"cannot read the line '{line}'")
            if owner not in RAILS:
                shapes.setdefault(layer, []).append(tuple(float(w) for w in words[1:]))
        elif words[0] in ("POLYGON", "PATH"):
            raise ValueError(f"a {words[0]} shape is not read here: '{line}'")
    if not shapes:
        raise ValueError(f"{cell} has no internal shape at all")
    return shapes


def size(text, cell):
    match = re.search(rf"^MACRO {re.escape(cell)}\s*$.*?^\s*SIZE ({NUMBER}) BY ({NUMBER})", text, re.M | re.S)
    if not match:
        raise ValueError(f"{cell} has no SIZE")
    return float(match.group(1)), float(match.group(2))


def met1_tracks(height):
    """The met1 track heights between the rails of a row of this height."""
    tracks, k = [], 1
    while MET1_OFFSET + MET1_PITCH * k < height - MET1_OFFSET - 1e-9:
        tracks.append(round(MET1_OFFSET + MET1_PITCH * k, 3))
        k += 1
    return tracks


def open_met1_tracks(text, cell):
    """The met1 track heights that no internal met1 shape comes within spacing of."""
    _, height = size(text, cell)
    met1 = internal_shapes(text, cell).get("met1", [])
    reach = WIRE / 2 + SPACE
    return [y for y in met1_tracks(height)
            if not any(y1 < y + reach - 1e-9 and y2 > y - reach + 1e-9 for _, y1, _, y2 in met1)]


def met2_shapes(text, cell):
    return internal_shapes(text, cell).get("met2", [])
