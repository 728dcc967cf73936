"""Draws the pixel (two drivers, two senses and the tree input) as build/layout/pixel.gds."""

import os
import sys
from pathlib import Path

import klayout.db as db

# SKY130 LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
VIA = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)
VIA2 = (69, 44)
MET3 = (70, 20)

# RULES AND PITCHES
CUT = 0.17  # licon and mcon
CUT_PITCH = 0.34
VIA_CUT = 0.15
VIA2_CUT = 0.2
END = 0.145  # contact centre to the end of a diffusion
GATE_GAP = 0.14  # contact centre to a gate edge, at least
COLUMN = 0.4  # least distance between two first-metal stubs
STUB = 0.26
PAD = 0.33  # poly around a gate contact
PAD_RISE = 0.36  # diffusion edge to the gate contact's centre, 0.17 um of li1 over a rail contact below it
DEVICE_GAP = 0.6
TRACK = 0.26
TRACK_PITCH = 0.5
TAP_HEIGHT = 0.5
RAIL = 0.48
TWIST = 0.5  # s_a's via2 either side of the axis, clear of s_b's jog

SIDES = {"a": "b", "b": "a"}


class Pixel:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("pixel")
        self.layers = {}
        self.stubs = []  # (x, y_from, net, row)

    def box(self, layer, x0, y0, x1, y1):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        self.cell.shapes(self.layers[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        if layer not in self.layers:
            self.layers[layer] = self.layout.layer(*layer)
        self.cell.shapes(self.layers[layer]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def device(self, row, x, width, lengths, nets, lvt=False, shift_pads=True):
        """One diffusion with a gate for each length, its source and drain nets in nets[0::2] and gate nets in
        nets[1::2]; a None net is an uncontacted node between two gates. x is the diffusion's left edge, width its W.
        Returns the right edge."""
        base = self.n_top - width if row == "n" else self.p_base
        top = base + width
        rail = "vss" if row == "n" else "vdd"
        gates = len(lengths)
        # A gate beside a rail contact at the end of its diffusion gets its contact pad moved over that contact,
        # whose strip runs away from the channel, so both of its diffusions can be as narrow as the rules allow.
        # Otherwise a gate beside an uncontacted node moves its pad over that node, which keeps the contacted
        # diffusion on its other side, such as s at the precharge pfet, down to the least the rules allow.
        shifts = []
        for k in range(gates):
            left, right = nets[2 * k], nets[2 * k + 2]
            shift = max(0.0, COLUMN - GATE_GAP - lengths[k] / 2) if shift_pads else 0.0
            if not shift_pads:
                shifts.append(None)
            elif left == rail and right != rail and k == 0:
                shifts.append(-shift)
            elif right == rail and left != rail and k == gates - 1:
                shifts.append(shift)
            elif right is None and left is not None:
                shifts.append(shift)
            elif left is None and right is not None:
                shifts.append(-shift)
            else:
                shifts.append(None)

        def room(k):
            if shifts[k] is not None:
                return GATE_GAP
            return max(GATE_GAP, COLUMN - lengths[k] / 2)

        cursor = x
        places = []
        for index, net in enumerate(nets):
            if index % 2 == 0:
                first, last = index == 0, index == len(nets) - 1
                if net is None:
                    before, after = lengths[index // 2 - 1], lengths[index // 2]
                    shift_before, shift_after = shifts[index // 2 - 1] or 0.0, shifts[index // 2] or 0.0
                    reach_before = max(before / 2, shift_before + PAD / 2)
                    reach_after = max(after / 2, PAD / 2 - shift_after)
                    pitch = max(reach_before + 0.21 + reach_after, COLUMN + shift_before - shift_after)
                    cursor += max(0.21, pitch - before / 2 - after / 2)
                    continue
                left_room = END if first else room(index // 2 - 1)
                right_room = END if last else room(index // 2)
                centre = cursor + left_room
                places.append(("sd", centre, net))
                cursor = centre + right_room
            else:
                length = lengths[index // 2]
                places.append(("gate", cursor + length / 2, net, length, shifts[index // 2] or 0.0))
                cursor += length
        self.box(DIFF, x, base, cursor, top)
        if lvt:
            self.box(LVTN, x - 0.18, base - 0.18, cursor + 0.18, top + 0.18)

        count = max(1, int((width - 0.12 - CUT) / CUT_PITCH + 1e-9) + 1)
        span = (count - 1) * CUT_PITCH
        first_cut = base + width / 2 - span / 2
        for place in places:
            if place[0] == "sd":
                _, centre, net = place
                for k in range(count):
                    self.square(LICON, centre, first_cut + k * CUT_PITCH, CUT)
                low, high = first_cut - CUT / 2 - 0.08, first_cut + span + CUT / 2 + 0.08
                rail = (net == "vss" and row == "n") or (net == "vdd" and row == "p")
                if rail:
                    if row == "n":
                        self.box(LI, centre - CUT / 2, self.n_rail, centre + CUT / 2, high)
                    else:
                        self.box(LI, centre - CUT / 2, low, centre + CUT / 2, self.p_rail)
                    continue
                self.box(LI, centre - CUT / 2, low, centre + CUT / 2, high)
                end = first_cut + span if row == "n" else first_cut
                self.square(MCON, centre, end, CUT)
                self.stubs.append((centre, end, net, row))
            else:
                _, centre, net, length, shift = place
                pad_y = top + PAD_RISE if row == "n" else base - PAD_RISE
                pad_x = centre + shift
                self.box(POLY, centre - length / 2, base - 0.13, centre + length / 2, top + 0.13)
                self.box(POLY, centre - length / 2, pad_y, centre + length / 2, top if row == "n" else base)
                self.square(POLY, pad_x, pad_y, PAD)
                self.square(LICON, pad_x, pad_y, CUT)
                self.square(NPC, pad_x, pad_y, CUT + 0.2)
                self.box(LI, pad_x - CUT / 2, pad_y - PAD / 2, pad_x + CUT / 2, pad_y + PAD / 2)
                self.square(MCON, pad_x, pad_y, CUT)
                self.stubs.append((pad_x, pad_y, net, row))
        return cursor


# DEVICES
# Each entry is a row, W, gate lengths, nets in order along the diffusion, and whether it is a low-threshold nfet.
# Every device sits against the routing channel, so the stubs to the tracks are short.
# Side A runs from the axis outward to the left, and side B is its mirror with a and b exchanged.
CENTRE = [
    ("p", 2.52, [0.15, 0.15], ["stack", "off", "vdd", "off", "stack"], False),  # XMpoff, two fingers of 2.52
    ("n", 0.42, [0.15], ["hit", "off", "vss"], False),  # XMnoff
]
HALF = [
    ("n", 0.42, [0.15, 0.15], ["vss", "s_b", None, "s_a", "hit"], False),  # XMnb_bottom, XMna_top
    ("p", 2.94, [0.15], ["stack", "s_a", "hit"], False),  # XMpa
    ("p", 0.42, [0.5], ["s_a", "anode_a", "vdd"], False),  # sense pfet
    ("n", 1.26, [0.15], ["s_a", "anode_a", "vss"], True),  # sense nfet
    ("p", 2.5, [0.15, 0.15], ["s_a", "pre_n", None, "anode_a", "vdd"], False),  # XMpre_a, XMboost_a
    ("p", 1.0, [0.15], ["anode_a", "pug_a", "vdd"], False),  # XMup
    ("n", 2.2, [0.15], ["anode_a", "kick", "vss"], False),  # XMkick
    ("n", 0.42, [2.0], ["anode_a", "pd", "vss"], False),  # XMkeep
    ("n", 0.42, [0.15], ["pug_a", "rel", "vss"], False),  # XMrel
    ("p", 1.68, [0.15], ["pug_a", "pre_n", "vdd"], False),  # XMpre
    ("n", 2.0, [1.0], ["vss", "pug_a", "vss"], False),  # XMhold
]
# The s row holds each side's s beside its own sense, and s_cross the short piece that reaches the other side's
# series stack. The two swap rows in a twist on the axis, so the pixel's mirror maps s_a's wiring onto s_b's.
TRACKS = ["kick", "pd", "rel", "hit", "off", "stack", "s_cross", "s", "pug", "pre_n", "anode"]
ROW_NETS = ["kick", "pd", "rel", "off", "pre_n"]  # full width, joined by the neighbouring pixels
PORTS = ["anode_a", "anode_b", "kick", "pd", "pre_n", "rel", "off", "hit"]


def swap(net):
    if net and net[-2:] in ("_a", "_b"):
        return net[:-1] + SIDES[net[-1]]
    return net


def track(net, x):
    if net in ("s_a", "s_b"):
        return "s" if (x < 0) == (net == "s_a") else "s_cross"
    if net[:-2] in ("anode", "pug"):
        return net[:-2]
    return net


def extent(entry, shift_pads=True):
    """Diffusion length of a device entry."""
    probe = Pixel()
    probe.n_top, probe.p_base, probe.n_rail, probe.p_rail = 5, 6, -1, 11
    row, width, lengths, nets, lvt = entry
    return probe.device(row, 0.0, width, lengths, nets, lvt, shift_pads)


def draw():
    pixel = Pixel()
    n_height = max(entry[1] for entry in CENTRE + HALF if entry[0] == "n")
    p_height = max(entry[1] for entry in CENTRE + HALF if entry[0] == "p")
    pixel.n_rail = 0.0
    n_base = TAP_HEIGHT / 2 + 0.5
    pixel.n_top = n_base + n_height
    first_track = pixel.n_top + PAD_RISE + PAD / 2 + 0.3
    last_track = first_track + (len(TRACKS) - 1) * TRACK_PITCH
    pixel.p_base = last_track + 0.3 + PAD / 2 + PAD_RISE
    p_top = pixel.p_base + p_height
    pixel.p_rail = p_top + 0.5 + TAP_HEIGHT / 2
    track_y = {name: first_track + k * TRACK_PITCH for k, name in enumerate(TRACKS)}

    # PLACEMENT
    # The devices on the axis keep their gate contacts centred, where both rows reach the off track.
    centre_lengths = [extent(entry, False) for entry in CENTRE]
    for entry, length in zip(CENTRE, centre_lengths):
        pixel.device(entry[0], -length / 2, *entry[1:], shift_pads=False)
    cursor = -max(centre_lengths) / 2
    for entry in HALF:
        length = extent(entry)
        cursor -= DEVICE_GAP + length
        row, width, lengths, nets, lvt = entry
        pixel.device(row, cursor, width, lengths, nets, lvt)
        mirrored = [swap(net) for net in reversed(nets)]
        pixel.device(row, -cursor - length, width, list(reversed(lengths)), mirrored, lvt)
    half_width = -cursor + 1.0

    # STUBS AND TRACKS
    reach = {}
    for x, y, net, row in pixel.stubs:
        y_track = track_y[track(net, x)]
        low, high = sorted((y, y_track))
        pixel.box(MET1, x - STUB / 2, low - 0.16, x + STUB / 2, high + 0.16)
        pixel.square(VIA, x, y_track, VIA_CUT)
        reach.setdefault((net, track(net, x)), []).append(x)

    margin = VIA_CUT / 2 + 0.085
    spans = {key: [min(xs) - margin, max(xs) + margin] for key, xs in reach.items()}
    for net in ROW_NETS:
        spans[(net, net)] = [-half_width, half_width]

    # TWIST
    # s_b steps between its rows in second metal on the axis, and s_a bridges over that step in third metal.
    jog = STUB / 2
    pad = VIA2_CUT / 2 + 0.085
    low, high = sorted((track_y["s"], track_y["s_cross"]))
    spans[("s_a", "s")][1] = max(spans[("s_a", "s")][1], -TWIST + pad)
    spans[("s_a", "s_cross")][0] = min(spans[("s_a", "s_cross")][0], TWIST - pad)
    spans[("s_b", "s")][0] = min(spans[("s_b", "s")][0], -jog)
    spans[("s_b", "s_cross")][1] = max(spans[("s_b", "s_cross")][1], jog)
    pixel.box(MET2, -jog, low - TRACK / 2, jog, high + TRACK / 2)
    bridge = VIA2_CUT / 2 + 0.065
    for x, y in ((-TWIST, track_y["s"]), (TWIST, track_y["s_cross"])):
        pixel.square(VIA2, x, y, VIA2_CUT)
        pixel.box(MET2, x - pad, y - TRACK / 2 - 0.02, x + pad, y + TRACK / 2 + 0.02)
    pixel.box(MET3, -TWIST - bridge, track_y["s"] - bridge, TWIST + bridge, track_y["s"] + bridge)
    pixel.box(MET3, TWIST - bridge, low - bridge, TWIST + bridge, high + bridge)

    for (net, key), (left, right) in spans.items():
        y = track_y[key]
        pixel.box(MET2, left, y - TRACK / 2, right, y + TRACK / 2)
        if net in PORTS:
            xs = reach[(net, key)]
            at = min(xs) if net.endswith("_a") else max(xs) if net.endswith("_b") else (left + right) / 2
            pixel.label(MET2_LABEL, net, at, y)
            pixel.box(MET2_PIN, at - 0.07, y - TRACK / 2, at + 0.07, y + TRACK / 2)

    # RAILS AND TAPS
    for name, y, inside in (("vss", pixel.n_rail, PSDM), ("vdd", pixel.p_rail, NSDM)):
        pixel.box(TAP, -half_width, y - TAP_HEIGHT / 2, half_width, y + TAP_HEIGHT / 2)
        pixel.box(inside, -half_width - 0.125, y - TAP_HEIGHT / 2 - 0.125, half_width + 0.125, y + TAP_HEIGHT / 2 + 0.125)
        pixel.box(LI, -half_width, y - CUT / 2 - 0.08, half_width, y + CUT / 2 + 0.08)
        count = int((2 * half_width - 0.4) / 0.5)
        for k in range(count + 1):
            x = -count * 0.25 + k * 0.5
            pixel.square(LICON, x, y, CUT)
            pixel.square(MCON, x, y, CUT)
        pixel.box(MET1, -half_width, y - RAIL / 2, half_width, y + RAIL / 2)
        pixel.label(MET1_LABEL, name, 0.0, y)
        pixel.box(MET1_PIN, -0.2, y - RAIL / 2, 0.2, y + RAIL / 2)

    # WELLS AND IMPLANTS
    pixel.box(NSDM, -half_width - 0.125, n_base - 0.25, half_width + 0.125, pixel.n_top + 0.25)
    p_base = pixel.p_base
    pixel.box(PSDM, -half_width - 0.125, p_base - 0.25, half_width + 0.125, p_top + 0.25)
    pixel.box(NWELL, -half_width - 0.4, p_base - PAD_RISE - PAD / 2 - 0.3, half_width + 0.4,
              pixel.p_rail + TAP_HEIGHT / 2 + 0.4)

    # Gate contacts closer than the npc spacing share one npc shape, as the rule asks.
    npc = pixel.cell.shapes(pixel.layers[NPC])
    merged = db.Region(npc).sized(140).sized(-140)
    npc.clear()
    npc.insert(merged)
    return pixel


def picture(gds, png):
    """The drawn cell in the kit's layer colours, 640 pixels wide."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds))
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.is_file():
        view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(str(png), 640, int(640 * box.height() / box.width()) + 20)


def main():
    pixel = draw()
    target = Path(__file__).resolve().parents[1] / "build" / "layout" / "pixel.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    pixel.layout.write(str(target))
    box = pixel.cell.dbbox()
    print(f"{target}: {box.width():.2f} x {box.height():.2f} um")
    if sys.argv[1:2] == ["--picture"]:
        picture(target, sys.argv[2])


if __name__ == "__main__":
    main()
