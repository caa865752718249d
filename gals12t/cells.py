# ============================================================================
# cells.py: layout generators of the gals12t cells
# ============================================================================

from pathlib import Path

from gals12t import columns, pcells, spice, template
from gals12t.pcells import Drawing, LayoutError

ROOT = Path(__file__).resolve().parent.parent
PAD_Y = (template.PAD_LICONS[0][0] + template.PAD_LICONS[1][1]) // 2


def schematic(name, folder=None):
    folder = Path(folder) if folder else ROOT / "cells"
    return spice.read(folder / name / f"{name}.spice")


# ----------------------------------------------------------------------------
# Device strips
# ----------------------------------------------------------------------------

def strip(drawing, sheet, names, nets, x, pitches, contacted, kind, heights=None, edge=None):
    """Devices of the schematic in one diffusion strip, left to right.

    nets gives the node of every diffusion region as the routing below uses
    it; each device must join the two regions on its sides. Fingers may
    differ in width, with the step pitch where they do. heights moves the
    contacts of some regions off the middle of their fingers, and edge moves
    the outer channel edge in from its band edge.
    """
    devices = [sheet.device(name) for name in names]
    lengths = {device.length for device in devices}
    if len(lengths) != 1:
        raise LayoutError(f"{sheet.name}: devices {', '.join(names)} differ in length within one strip")
    if any(device.kind != kind for device in devices):
        raise LayoutError(f"{sheet.name}: {', '.join(names)} are not all {kind}")
    if len(nets) != len(devices) + 1:
        raise LayoutError(f"{sheet.name}: {len(nets)} region nets for {len(devices)} devices")
    for index, device in enumerate(devices):
        if device.nets() != {nets[index], nets[index + 1]}:
            raise LayoutError(f"{sheet.name}: {device.name} joins {sorted(device.nets())}, "
                              f"the layout places it between {nets[index]} and {nets[index + 1]}")
    widths = [device.width for device in devices]
    if kind == "nfet":
        y, align = template.NMOS_BOTTOM, "bottom"
    else:
        y, align = template.PMOS_TOP, "top"
    if edge is not None:
        if (edge < y) if kind == "nfet" else (edge > y):
            raise LayoutError(f"{sheet.name}: {kind} edge {edge} nm lies outside its band edge {y} nm")
        y = edge
    placed = pcells.fet(drawing, kind, x, y, widths, lengths.pop(), len(devices), contacted, pitches,
                        implant=False, align=align, heights=heights)
    placed["nets"] = nets
    return placed


def contact_x(placed, index):
    box = placed["contacts"][index]
    return (box[0] + box[2]) // 2


def contact_y(placed, index):
    box = placed["contacts"][index]
    return (box[1] + box[3]) // 2


def gate_column(drawing, x, length=150):
    """Poly through the gate band, joining an NMOS and a PMOS gate."""
    drawing.box("poly", x - length // 2, template.NMOS_BOTTOM, x + length // 2, template.PMOS_TOP)


def to_rail(drawing, box, rail):
    """li1 from a contact to its rail."""
    if rail == "VGND":
        drawing.box("li1", box[0], 0, box[2], box[1])
    else:
        drawing.box("li1", box[0], box[3], box[2], template.HEIGHT)


def pad(drawing, x):
    return pcells.contact(drawing, "poly", x, PAD_Y, 2, vertical=True)


# ----------------------------------------------------------------------------
# Fill and tap
# ----------------------------------------------------------------------------

def fill(sites, folder=None):
    name = f"gals12t__fill_{sites}"
    sheet = schematic(name, folder)
    if sheet.devices:
        raise LayoutError(f"{name}: a fill holds no device")
    drawing = Drawing(name)
    pcells.frame(drawing, template.width(sites))
    return drawing


def tap(folder=None):
    name = "gals12t__tap_2"
    sheet = schematic(name, folder)
    if sheet.devices:
        raise LayoutError(f"{name}: a tap holds no device")
    drawing = Drawing(name)
    width = template.width(2)
    drawing.box("nwell", -template.WELL_SIDE, template.NWELL[0], width + template.WELL_SIDE, template.NWELL[1])
    drawing.box("hvtp", 0, template.HVTP[0], width, template.HVTP[1])
    drawing.box("areaid", 0, 0, width, template.HEIGHT)
    drawing.label("nwell.label", "VPB", template.RAIL_MCON_X, template.HEIGHT)
    drawing.label("pwell.label", "VNB", template.RAIL_MCON_X, 0)
    pcells.rails(drawing, width)

    # P+ tap in the NMOS band, with a psdm island under the continuous nsdm strip
    low = template.NMOS_BOTTOM
    island = low - pcells.kit("implant.enclosure")
    drawing.box("nsdm", 0, template.NSDM[0], width, island)
    drawing.box("psdm", 0, island, width, template.NSDM[1])
    top = pcells.tap(drawing, "ptap", template.EDGE_DIFF, low, width - template.EDGE_DIFF, template.NMOS_TOP)
    drawing.box("li1", top[0], 0, top[2], top[1])

    # N+ tap in the PMOS band, with an nsdm island under the continuous psdm strip
    high = template.PMOS_TOP
    island = high + pcells.kit("implant.enclosure")
    drawing.box("psdm", 0, island, width, template.PSDM[1])
    drawing.box("nsdm", 0, template.PSDM[0], width, island)
    bottom = high - (template.NMOS_TOP - template.NMOS_BOTTOM)
    top = pcells.tap(drawing, "ntap", template.EDGE_DIFF, bottom, width - template.EDGE_DIFF, high)
    drawing.box("li1", top[0], top[3], top[2], template.HEIGHT)
    return drawing


# ----------------------------------------------------------------------------
# Inverter
# ----------------------------------------------------------------------------

def inv(folder=None):
    name = "gals12t__inv_1"
    sheet = schematic(name, folder)
    drawing = Drawing(name)
    width = template.width(3)
    pcells.frame(drawing, width, pads=True)

    # devices, gate at the cell centre
    gate = width // 2
    x = gate - 75 - pcells.end_length()
    nmos = strip(drawing, sheet, ["XMN"], ["VGND", "Y"], x, [], None, "nfet")
    pmos = strip(drawing, sheet, ["XMP"], ["VPWR", "Y"], x, [], None, "pfet")
    gate_column(drawing, gate)

    # input pad left of the gate, clear of the output column
    _, _, li1 = pad(drawing, gate - 200)
    drawing.box("poly", gate - 200 - 145, template.PAD_POLY[0], gate + 75, template.PAD_POLY[1])
    pcells.pin(drawing, "A", template.pin_track(0), template.PAD_LI1[0], template.PAD_LI1[1])
    drawing.box("li1", template.pin_track(0) - 85, template.PAD_LI1[0], li1[2], template.PAD_LI1[1])

    # supplies
    to_rail(drawing, nmos["contacts"][0], "VGND")
    to_rail(drawing, pmos["contacts"][0], "VPWR")

    # output column and pin
    low, high = nmos["contacts"][1], pmos["contacts"][1]
    drawing.box("li1", low[0], low[3], low[2], high[1])
    pcells.pin(drawing, "Y", template.pin_track(2), template.PAD_LI1[0], template.PAD_LI1[1])
    drawing.box("li1", low[0], template.PAD_LI1[0], template.pin_track(2) + 85, template.PAD_LI1[1])
    return drawing


# ----------------------------------------------------------------------------
# Merge element
# ----------------------------------------------------------------------------

def merge(folder=None):
    """NOR2 and AOI21 in one NMOS strip and two PMOS strips.

    Columns: nor_out, B, A | A, B. A's two gates are joined by a poly bridge,
    B's by the lower li1 track, nor_out and the AOI pull-up node on met1.
    """
    name = "gals12t__merge_1"
    sheet = schematic(name, folder)
    drawing = Drawing(name)
    width = template.width(9)
    pcells.frame(drawing, width, pads=True)

    # devices
    first = 570
    pitches = [860, 540, 1060, 540]
    gates = [first]
    for pitch in pitches:
        gates.append(gates[-1] + pitch)
    x = first - 75 - pcells.end_length()
    nmos = strip(drawing, sheet, ["XMNN", "XMNB2", "XMNA2", "XMNA1", "XMNB1"],
                 ["VGND", "Z", "pulldown", "VGND", "nor_out", "VGND"], x, pitches,
                 [True, True, False, True, True, True], "nfet")
    left = strip(drawing, sheet, ["XMPN", "XMPB2", "XMPA2"], ["Z", "pullup", "VPWR", "pullup"],
                 x, pitches[:2], None, "pfet")
    right = strip(drawing, sheet, ["XMPA1", "XMPB1"], ["nor_out", "nor_stack", "VPWR"],
                  gates[3] - 75 - pcells.end_length(), pitches[3:], [True, False, True], "pfet")
    for gate in gates:
        gate_column(drawing, gate)

    # supplies
    for index in (0, 3, 5):
        to_rail(drawing, nmos["contacts"][index], "VGND")
    to_rail(drawing, left["contacts"][2], "VPWR")
    to_rail(drawing, right["contacts"][2], "VPWR")

    # A: poly bridge between its two gates, pad on a pin track
    drawing.box("poly", gates[2] - 75, template.PAD_POLY[0], gates[3] + 75, template.PAD_POLY[1])
    a_track = template.pin_track(4)
    _, _, li1 = pad(drawing, a_track)
    pcells.pin(drawing, "A", a_track, template.PAD_LI1[0], template.UPPER_TRACK[1])
    drawing.box("li1", li1[0], template.PAD_LI1[0], li1[2], template.UPPER_TRACK[1])

    # B: pads on both gates, joined on the lower track
    b_track = template.pin_track(7)
    low, high = template.LOWER_TRACK
    for gate in (gates[1], gates[4]):
        _, _, li1 = pad(drawing, gate)
        drawing.box("li1", li1[0], low, li1[2], li1[3])
    drawing.box("li1", gates[1] - 115, low, gates[4] + 115, high)
    pcells.pin(drawing, "B", b_track, template.PAD_LI1[0], template.PAD_LI1[1])
    drawing.box("li1", b_track - 85, template.PAD_LI1[0], gates[4] + 115, template.PAD_LI1[1])

    # Z: NMOS contact up through the band, over the upper track to the PMOS end
    down, up = nmos["contacts"][1], left["contacts"][0]
    drawing.box("li1", down[0], down[3], down[2], template.UPPER_TRACK[1])
    drawing.box("li1", up[0], template.UPPER_TRACK[0], down[2], template.UPPER_TRACK[1])
    drawing.box("li1", up[0], template.UPPER_TRACK[1], up[2], up[1])
    z_track = template.pin_track(0)
    pcells.pin(drawing, "Z", z_track, template.UPPER_TRACK[0], up[3])
    drawing.box("li1", z_track - 85, template.UPPER_TRACK[0], up[2], up[3])

    # nor_out: pad of the first gate, PMOS and NMOS ends on met1
    pad(drawing, gates[0])
    pcells.landing(drawing, gates[0], PAD_Y)
    top = right["contacts"][0]
    bottom = nmos["contacts"][4]
    pmos_y = (top[1] + top[3]) // 2 - 40
    nmos_y = (bottom[1] + bottom[3]) // 2 + 40
    pcells.landing(drawing, contact_x(right, 0), pmos_y)
    pcells.landing(drawing, contact_x(nmos, 4), nmos_y)
    track = template.MET1_TRACKS[4]
    jumper = contact_x(right, 0)
    drawing.box("met1", gates[0] - 125, track - 85, jumper + 85, track + 85)
    drawing.box("met1", jumper - 85, 1100, jumper + 85, pmos_y - 265)
    drawing.box("met1", jumper - 85, 1100, contact_x(nmos, 4) + 125, 1270)
    drawing.box("met1", contact_x(nmos, 4) - 125, nmos_y, contact_x(nmos, 4) + 125, 1270)

    # pull-up node of the AOI on met1 across the PMOS band
    ends = [contact_x(left, 1), contact_x(left, 3)]
    for end in ends:
        pcells.landing(drawing, end, pmos_y)
    drawing.box("met1", ends[0] - 125, template.MET1_TRACKS[8] - 85, ends[1] + 125, template.MET1_TRACKS[8] + 85)
    return drawing


# ----------------------------------------------------------------------------
# Pads and tracks shared by the buffers
# ----------------------------------------------------------------------------

def bridge(drawing, x1, x2):
    """Poly joining gates of one net across the pad band."""
    drawing.box("poly", x1, template.PAD_POLY[0], x2, template.PAD_POLY[1])


def over_tracks(drawing, low, high, li1):
    """An NMOS and a PMOS contact joined to a gate pad over the two li1 tracks.

    The pad band beside the contacts stays free for another net's pad.
    """
    # lower track
    bottom, top = template.LOWER_TRACK
    drawing.box("li1", min(low[0], li1[0]), bottom, max(low[2], li1[2]), top)
    drawing.box("li1", low[0], low[3], low[2], bottom)
    drawing.box("li1", li1[0], top, li1[2], li1[1])

    # upper track
    bottom, top = template.UPPER_TRACK
    drawing.box("li1", min(high[0], li1[0]), bottom, max(high[2], li1[2]), top)
    drawing.box("li1", high[0], top, high[2], high[1])
    drawing.box("li1", li1[0], li1[3], li1[2], bottom)


def drain_column(drawing, low, high, x=None):
    """li1 from an NMOS contact up to the PMOS contact above it."""
    if x is None:
        drawing.box("li1", low[0], low[3], low[2], high[1])
    else:
        drawing.box("li1", x - 85, low[3], x + 85, high[1])


def gates_at(first, pitches):
    gates = [first]
    for pitch in pitches:
        gates.append(gates[-1] + pitch)
    return gates


# ----------------------------------------------------------------------------
# Buffer
# ----------------------------------------------------------------------------

def buf(folder=None):
    """Input inverter of two fingers and output inverter of three in one strip.

    Columns: A, A, ab, ab, ab, with the wider output fingers from the third
    on. The input drain reaches the ab pad over both li1 tracks, and the two
    X drains are joined across the pad band.
    """
    name = "gals12t__buf_2"
    sheet = schematic(name, folder)
    drawing = Drawing(name)
    width = template.width(8)
    pcells.frame(drawing, width, pads=True)

    # devices
    # The ab pad stands 0.08 left of its first gate, as far as the poly
    # spacing allows, and the X column beside it still takes a 0.64 pitch.
    pitches = [540, 550, 640, 540]
    gates = gates_at(530, pitches)
    x = gates[0] - 75 - pcells.end_length()
    nmos = strip(drawing, sheet, ["XMNA1", "XMNA2", "XMNX1", "XMNX2", "XMNX3"],
                 ["VGND", "ab", "VGND", "X", "VGND", "X"], x, pitches, None, "nfet")
    pmos = strip(drawing, sheet, ["XMPA1", "XMPA2", "XMPX1", "XMPX2", "XMPX3"],
                 ["VPWR", "ab", "VPWR", "X", "VPWR", "X"], x, pitches, None, "pfet")
    for gate in gates:
        gate_column(drawing, gate)

    # supplies
    for index in (0, 2, 4):
        to_rail(drawing, nmos["contacts"][index], "VGND")
        to_rail(drawing, pmos["contacts"][index], "VPWR")

    # A: poly bridge, pad and pin on one pin track between the gates
    a_track = template.pin_track(1)
    bridge(drawing, gates[0] - 75, gates[1] + 75)
    pad(drawing, a_track)
    pcells.pin(drawing, "A", a_track, template.PAD_LI1[0], template.PAD_LI1[1])

    # ab: pad beside the first output gate, drains over both tracks
    _, poly, li1 = pad(drawing, gates[2] - 80)
    bridge(drawing, poly[0], gates[4] + 75)
    over_tracks(drawing, nmos["contacts"][1], pmos["contacts"][1], li1)

    # X: both drain columns, joined across the pad band
    drain_column(drawing, nmos["contacts"][3], pmos["contacts"][3], contact_x(nmos, 3))
    drain_column(drawing, nmos["contacts"][5], pmos["contacts"][5])
    drawing.box("li1", contact_x(nmos, 3) - 85, template.PAD_LI1[0], nmos["contacts"][5][2], template.PAD_LI1[1])
    pcells.pin(drawing, "X", template.pin_track(5), template.PAD_LI1[0], template.PAD_LI1[1])
    return drawing


# ----------------------------------------------------------------------------
# Branch element
# ----------------------------------------------------------------------------

def branch(folder=None):
    """Two buffers in two strips, mirrored about a diffusion break.

    Columns: x1b, x1b, A | A, x2b, x2b. Both input gates stand at the break
    and share one pad on a poly bridge across it. Each input drain reaches
    its pad over both li1 tracks, and each output takes a drain column.
    """
    name = "gals12t__branch_1"
    sheet = schematic(name, folder)
    drawing = Drawing(name)
    width = template.width(10)
    pcells.frame(drawing, width, pads=True)

    # devices
    pitches = [640, 550, 1060, 550, 640]
    gates = gates_at(530, pitches)
    left_x = gates[0] - 75 - pcells.end_length()
    right_x = gates[3] - 75 - pcells.end_length()
    nmos = [strip(drawing, sheet, ["XMNX1A", "XMNX1B", "XMNA1"], ["VGND", "X1", "VGND", "x1b"],
                  left_x, pitches[:2], None, "nfet"),
            strip(drawing, sheet, ["XMNA2", "XMNX2A", "XMNX2B"], ["x2b", "VGND", "X2", "VGND"],
                  right_x, pitches[3:], None, "nfet")]
    pmos = [strip(drawing, sheet, ["XMPX1A", "XMPX1B", "XMPA1"], ["VPWR", "X1", "VPWR", "x1b"],
                  left_x, pitches[:2], None, "pfet"),
            strip(drawing, sheet, ["XMPA2", "XMPX2A", "XMPX2B"], ["x2b", "VPWR", "X2", "VPWR"],
                  right_x, pitches[3:], None, "pfet")]
    for gate in gates:
        gate_column(drawing, gate)

    # supplies
    for side, indices in ((0, (0, 2)), (1, (1, 3))):
        for index in indices:
            to_rail(drawing, nmos[side]["contacts"][index], "VGND")
            to_rail(drawing, pmos[side]["contacts"][index], "VPWR")

    # A: poly bridge across the break, pad and pin on one pin track
    a_track = template.pin_track(4)
    bridge(drawing, gates[2] - 75, gates[3] + 75)
    pad(drawing, a_track)
    pcells.pin(drawing, "A", a_track, template.PAD_LI1[0], template.PAD_LI1[1])

    # x1b and x2b: pads beside the inner output gates, drains over both tracks
    # Each pad stands 0.08 off its gate toward the A gate, as far as the poly
    # spacing allows, which leaves room for the X column on its other side.
    _, poly, li1 = pad(drawing, gates[1] + 80)
    bridge(drawing, gates[0] - 75, poly[2])
    over_tracks(drawing, nmos[0]["contacts"][3], pmos[0]["contacts"][3], li1)
    _, poly, li1 = pad(drawing, gates[4] - 80)
    bridge(drawing, poly[0], gates[5] + 75)
    over_tracks(drawing, nmos[1]["contacts"][0], pmos[1]["contacts"][0], li1)

    # X1 and X2: drain columns with a pin beside each
    for side, index, track in ((0, 1, template.pin_track(1)), (1, 2, template.pin_track(8))):
        column = contact_x(nmos[side], index)
        drain_column(drawing, nmos[side]["contacts"][index], pmos[side]["contacts"][index], column)
        drawing.box("li1", min(column, track) - 85, template.PAD_LI1[0], max(column, track) + 85, template.PAD_LI1[1])
        pcells.pin(drawing, f"X{side + 1}", track, template.PAD_LI1[0], template.PAD_LI1[1])
    return drawing


# ----------------------------------------------------------------------------
# Rendezvous element
# ----------------------------------------------------------------------------

def rendezvous(folder=None):
    """Mirror majority gate and output NOR2, one NMOS and one PMOS strip.

    Columns: Z, A, B, B, A | CLR, maj_n, maj_n, CLR, the last two PMOS
    only. maj_n rises between the first two gates and runs on the lower
    track to its pad, and A joins on the upper track. The majority stacks'
    inner nodes, Z and CLR cross on met1. nor_p joins over the top of the
    wide PMOS fingers, and the Z drain of the NOR2 PMOS comes down into the
    empty NMOS band beside the NOR2 pull-down.
    """
    name = "gals12t__rendezvous_1"
    sheet = schematic(name, folder)
    drawing = Drawing(name)
    width = template.width(13)
    pcells.frame(drawing, width, pads=True)
    space = pcells.rule("li1.spacing")

    # devices; the maj_n route widens the first pitch, the NOR2 starts at the step pitch
    pitches = [860, 540, 540, 540, 550, 540, 540, 540]
    gates = [750]
    for pitch in pitches:
        gates.append(gates[-1] + pitch)
    x = gates[0] - 75 - pcells.end_length()

    # contact heights in the wide fingers: NMOS under the lower track, the
    # PMOS Z drain on the upper track and nor_p up to its jumper
    under = (template.NMOS_BOTTOM + template.NMOS_TOP) // 2
    jumper = (template.HEIGHT - template.LI1_RAIL - space - 170, template.HEIGHT - template.LI1_RAIL - space)
    over, top = template.UPPER_TRACK[1] + 335, jumper[0] - 335
    nmos = strip(drawing, sheet, ["XMNZ", "XMNA1", "XMNB1", "XMNB2", "XMNA2", "XMNC", "XMNM"],
                 ["maj_nz", "maj_n", "maj_na", "VGND", "maj_nz", "VGND", "Z", "VGND"],
                 x, pitches[:6], [True, True, False, True, True, True, True, True], "nfet",
                 heights={6: under, 7: under})
    pmos = strip(drawing, sheet, ["XMPZ", "XMPA1", "XMPB1", "XMPB2", "XMPA2", "XMPC1", "XMPM1", "XMPM2",
                                  "XMPC2"],
                 ["maj_pz", "maj_n", "maj_pa", "VPWR", "maj_pz", "VPWR", "nor_p", "Z", "nor_p", "VPWR"],
                 x, pitches, [True, True, False, True, True, True, True, True, True, True], "pfet",
                 heights={6: top, 7: over, 8: top})
    for gate in gates[:7]:
        gate_column(drawing, gate)
    for gate in gates[7:]:
        drawing.box("poly", gate - 75, template.PAD_POLY[0], gate + 75, template.PMOS_TOP)

    # supplies
    for index in (3, 5, 7):
        to_rail(drawing, nmos["contacts"][index], "VGND")
    for index in (3, 5, 9):
        to_rail(drawing, pmos["contacts"][index], "VPWR")

    # maj_n
    down, up = nmos["contacts"][1], pmos["contacts"][1]
    drawing.box("li1", down[0], down[3], down[2], up[1])
    drawing.box("poly", gates[6] - 75, template.PAD_POLY[0], gates[7] + 75, template.PAD_POLY[1])
    _, _, li1 = pad(drawing, gates[6])
    drawing.box("li1", down[0], template.LOWER_TRACK[0], li1[2], template.LOWER_TRACK[1])
    drawing.box("li1", li1[0], template.LOWER_TRACK[1], li1[2], li1[1])

    # A
    for gate in (gates[1], gates[4]):
        _, _, li1 = pad(drawing, gate)
        drawing.box("li1", li1[0], li1[3], li1[2], template.UPPER_TRACK[1])
    drawing.box("li1", gates[1] - 115, template.UPPER_TRACK[0], gates[4] + 115, template.UPPER_TRACK[1])
    pcells.pin(drawing, "A", template.pin_track(3), template.PAD_LI1[0], template.PAD_LI1[1])

    # B
    drawing.box("poly", gates[2] - 75, template.PAD_POLY[0], gates[3] + 75, template.PAD_POLY[1])
    pad(drawing, template.pin_track(5))
    pcells.pin(drawing, "B", template.pin_track(5), template.PAD_LI1[0], template.PAD_LI1[1])

    # maj_nz and maj_pz on met1 tracks 2 and 9
    nmos_y = contact_y(nmos, 0) + 40
    pmos_y = contact_y(pmos, 0) - 40
    for placed, y, track in ((nmos, nmos_y, template.MET1_TRACKS[1]), (pmos, pmos_y, template.MET1_TRACKS[8])):
        ends = [contact_x(placed, 0), contact_x(placed, 4)]
        for end in ends:
            pcells.landing(drawing, end, y)
        drawing.box("met1", ends[0], track - 85, ends[1], track + 85)

    # nor_p
    left, right = pmos["contacts"][6], pmos["contacts"][8]
    for box in (left, right):
        drawing.box("li1", box[0], box[3], box[2], jumper[1])
    drawing.box("li1", left[0], jumper[0], right[2], jumper[1])

    # CLR pads
    far_x = gates[8] + 20
    pad(drawing, gates[5])
    _, _, far = pad(drawing, far_x)

    # Z column beside the NMOS VGND end, clear of the far CLR pad
    column = nmos["contacts"][7][2] + space + 115
    if far[0] - (column + 115) < space:
        raise LayoutError(f"{name}: Z column at {column} nm is too close to the CLR pad")
    drain = pmos["contacts"][7]
    drawing.box("li1", drain[0], template.UPPER_TRACK[0], column + 115, drain[1])
    drawing.box("li1", column - 115, nmos_y - 295, column + 115, template.UPPER_TRACK[1])

    # Z pad and pin, all parts joined on met1 between the NMOS and pad landings
    _, _, li1 = pad(drawing, gates[0])
    pcells.pin(drawing, "Z", template.pin_track(0), template.PAD_LI1[0], template.PAD_LI1[1])
    drawing.box("li1", template.pin_track(0) - 85, template.PAD_LI1[0], li1[2], template.PAD_LI1[1])
    lane = (nmos_y + 335 + 170, nmos_y + 335 + 340)
    pcells.landing(drawing, gates[0], PAD_Y)
    drawing.box("met1", gates[0] - 85, lane[0], gates[0] + 85, PAD_Y)
    for end in (contact_x(nmos, 6), column):
        pcells.landing(drawing, end, nmos_y)
        drawing.box("met1", end - 85, nmos_y, end + 85, lane[1])
    drawing.box("met1", gates[0] - 85, lane[0], column + 85, lane[1])

    # CLR on met1 track 5, pin in the empty NMOS band
    for end in (gates[5], far_x):
        pcells.landing(drawing, end, PAD_Y)
    track = template.MET1_TRACKS[4]
    drawing.box("met1", gates[5], track - 85, far_x, track + 85)
    clr_track = template.pin_track(12)
    drawing.box("li1", far[0], template.PAD_LI1[0], clr_track + 85, template.PAD_LI1[0] + 170)
    pcells.pin(drawing, "CLR", clr_track, template.MET1_TRACKS[0] - 85, template.PAD_LI1[0] + 170)
    return drawing


# ----------------------------------------------------------------------------
# Tie cell
# ----------------------------------------------------------------------------

def tie(folder=None):
    """HI from a PMOS gated by LO, LO from an NMOS gated by HI.

    Columns: HI (NMOS only), LO (PMOS only). The LO drain reaches its pad on
    the lower track and the HI drain on the upper one, so no gate is tied
    straight to a rail.
    """
    name = "gals12t__tie_1"
    sheet = schematic(name, folder)
    drawing = Drawing(name)
    width = template.width(4)
    pcells.frame(drawing, width, pads=True)

    # devices
    hi_gate = template.pin_track(1)
    lo_gate = hi_gate + template.GATE_PITCH
    nmos = strip(drawing, sheet, ["XMNLO"], ["LO", "VGND"], hi_gate - 75 - pcells.end_length(),
                 [], None, "nfet")
    # a 0.65 PMOS at the band edge would put the HI contact's li1 0.18 from
    # the VPWR rail, so its channel stops 20 nm lower
    pmos = strip(drawing, sheet, ["XMPHI"], ["HI", "VPWR"], lo_gate - 75 - pcells.end_length(),
                 [], None, "pfet", edge=template.PMOS_TOP - 20)
    drawing.box("poly", hi_gate - 75, template.NMOS_BOTTOM, hi_gate + 75, template.PAD_POLY[1])
    drawing.box("poly", lo_gate - 75, template.PAD_POLY[0], lo_gate + 75, template.PMOS_TOP)

    # supplies
    to_rail(drawing, nmos["contacts"][1], "VGND")
    to_rail(drawing, pmos["contacts"][1], "VPWR")

    # LO: NMOS drain on the lower track to the PMOS gate pad
    drain = nmos["contacts"][0]
    _, _, li1 = pad(drawing, lo_gate)
    drawing.box("li1", drain[0], drain[3], drain[2], template.LOWER_TRACK[1])
    drawing.box("li1", drain[0], template.LOWER_TRACK[0], li1[2], template.LOWER_TRACK[1])
    drawing.box("li1", li1[0], template.LOWER_TRACK[1], li1[2], li1[1])
    pcells.pin(drawing, "LO", template.pin_track(2), template.PAD_LI1[0], template.PAD_LI1[1])

    # HI: PMOS drain on the upper track to the NMOS gate pad
    drain = pmos["contacts"][0]
    _, _, li1 = pad(drawing, hi_gate)
    drawing.box("li1", drain[0], template.UPPER_TRACK[0], drain[2], drain[1])
    drawing.box("li1", li1[0], template.UPPER_TRACK[0], drain[2], template.UPPER_TRACK[1])
    drawing.box("li1", li1[0], li1[3], li1[2], template.UPPER_TRACK[0])
    pcells.pin(drawing, "HI", hi_gate, template.PAD_LI1[0], template.PAD_LI1[1])
    return drawing


GENERATORS = {
    "gals12t__tap_2":        tap,
    "gals12t__fill_1":       lambda folder=None: fill(1, folder),
    "gals12t__fill_2":       lambda folder=None: fill(2, folder),
    "gals12t__fill_4":       lambda folder=None: fill(4, folder),
    "gals12t__fill_8":       lambda folder=None: fill(8, folder),
    "gals12t__inv_1":        inv,
    "gals12t__merge_1":      merge,
    "gals12t__buf_2":        buf,
    "gals12t__branch_1":     branch,
    "gals12t__rendezvous_1": rendezvous,
    "gals12t__tie_1":        tie,
    "gals12t__tff_1":        lambda folder=None: columns.generate("gals12t__tff_1", folder),
}
