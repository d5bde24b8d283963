# Klostrip layout helpers: the kit's PCells wrapped with their straps, and the rows, channels and lanes that join them
#
# A block's script lists its devices in rows, bottom row first, and gives each row's channel a
# table of Metal4 tracks. Every device brings its nets out on Metal3; a net used in one row runs
# on its track, and a net used in more than one row, or a port, runs on a Metal5 lane right of
# the rows. The tracks are the script's own choice, so that the block's designer keeps quiet nets
# apart and puts shields beside them.

import os
import pya

GRID = 0.005
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "PolyRes": (128, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]
METAL5_TEXT = (67, 25)

TRACK_WIDTH = 0.5
TRACK_PITCH = 1.0
LANE_WIDTH = 0.6
LANE_PITCH = 1.3
STRAP_WIDTH = 0.4
PAD = 0.5
DEVICE_GAP = 3.0
CHANNEL_MARGIN = 1.5


def snap(value):
    return round(value / GRID) * GRID


class Device:
    """A wrapper cell around one PCell with its straps, and the points where its nets leave on Metal3."""

    def __init__(self, block, name):
        self.block = block
        self.name = name
        self.cell = block.layout.create_cell("dev_" + name)
        self.exits = []

    def exit(self, net, x, y, bottom="Metal1"):
        self.block.via_stack(self.cell, x, y, bottom, "Metal3")
        self.exits.append((net, x, y))


class Block:
    """One drawn block: its layout, its top cell and its ports.

    gap, pitch, margin and lane_pitch set the space between devices, the track pitch, the space
    between a row and its channel, and the lane pitch, in um.
    """

    def __init__(self, name, ports, gap=DEVICE_GAP, pitch=TRACK_PITCH, margin=CHANNEL_MARGIN,
                 lane_pitch=LANE_PITCH):
        self.name = name
        self.ports = ports
        self.gap = gap
        self.pitch = pitch
        self.margin = margin
        self.lane_pitch = lane_pitch
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.library = pya.Library.library_by_name("SG13_dev", "sg13g2") or pya.Library.library_by_name("SG13_dev")
        if self.library is None:
            raise RuntimeError("KLayout has no SG13_dev library; set KLAYOUT_PATH to the kit's klayout folder")

    # Shapes

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def rect(self, cell, name, x0, y0, x1, y1):
        box = pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        cell.shapes(self.layer(name)).insert(box)

    def via_stack(self, cell, x, y, bottom, upper):
        """Cuts and pads from metal bottom up to metal upper, centred on (x, y)."""
        first, last = METALS.index(bottom), METALS.index(upper)
        for level in range(first, last + 1):
            self.rect(cell, METALS[level], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        for level in range(first, last):
            self.rect(cell, CUTS[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def pcell(self, cell, device, x, y, **params):
        """Place one kit PCell and return its variant cell."""
        declaration = self.library.layout().pcell_declaration(device)
        values = {}
        for parameter in declaration.get_parameters():
            if parameter.name in params:
                values[parameter.name] = params[parameter.name]
        variant = self.layout.add_pcell_variant(self.library, declaration.id(), values)
        cell.insert(pya.DCellInstArray(variant, pya.DTrans(pya.DVector(x, y))))
        return self.layout.cell(variant)

    def boxes(self, cell, name, purpose=0):
        index = self.layout.find_layer(LAYERS[name][0], purpose)
        if index is None:
            return []
        region = pya.Region(cell.begin_shapes_rec(index)).merged()
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.each()),
                      key=lambda box: (box.left, box.bottom))

    # Devices

    def device(self, name):
        return Device(self, name)

    def mos(self, name, kind, w, l, ng, drain, gate, source, well=None):
        """nmosHV or pmosHV: sources strapped below, drains above, gates joined by poly and contacted on the left.

        Taps run in a row below the device, and above it too where its fingers are longer than 8 um. The
        two rows keep fingers of up to 34 um inside the 20 um reach that the kit's deck grows around a
        tie. A PMOS's well is tied to its source, as most schematics ask, or leaves on the net well where
        that is given; an NMOS's taps go to vss.
        """
        device = Device(self, name)
        cell = device.cell
        rect = self.rect
        core = self.pcell(cell, kind, 0, 0, w=w, l=l, ng=ng)
        stripes = self.boxes(core, "Metal1")
        fingers = self.boxes(core, "GatPoly")
        width = self.boxes(core, "Activ")[0].top
        right = max(stripes[-1].right, 0.6)
        reach = 0.9

        # Strap sources below and drains above
        for index, stripe in enumerate(stripes):
            if index % 2 == 0:
                rect(cell, "Metal1", stripe.left, -reach, stripe.right, 0)
            else:
                rect(cell, "Metal1", stripe.left, width, stripe.right, width + reach)
        rect(cell, "Metal1", -3.2, -reach - 0.5, right + 0.3, -reach)
        rect(cell, "Metal1", -0.3, width + reach, right + 0.3, width + reach + 0.5)

        # Join the gates and contact them left of the active area
        for finger in fingers:
            rect(cell, "GatPoly", finger.left, finger.top - 0.01, finger.right, width + 0.57)
        rect(cell, "GatPoly", -1.0, width + 0.23, fingers[-1].right, width + 0.57)
        rect(cell, "Cont", -0.86, width + 0.32, -0.70, width + 0.48)
        rect(cell, "Metal1", -1.5, width + 0.15, -0.55, width + 0.65)

        device.exit(gate, -1.1, width + 0.4)
        device.exit(source, -2.1, -reach - 0.25)
        device.exit(drain, max(right - 0.3, 0.3), width + reach + 0.25)

        # Rows of taps
        tap = "ntap1" if kind == "pmosHV" else "ptap1"
        count = int(right // 14.0) + 1
        step = (right - 1.0) / max(count - 1, 1)
        levels = [(-3.0, -3.5)]
        if width > 8.0:
            levels.append((width + 2.0, width + 3.5))
        for tap_bottom, bar in levels:
            for index in range(count):
                x = snap(index * step)
                self.pcell(cell, tap, x, tap_bottom, w="1u", l="1u")
                rect(cell, "Metal1", x + 0.08, min(bar, tap_bottom + 0.5), x + 0.92, max(bar, tap_bottom + 0.5))
            rect(cell, "Metal1", -3.2, bar - 0.25, right + 0.3, bar + 0.25)
        if len(levels) > 1:
            rect(cell, "Metal2", -3.2, -3.5 - 0.25, -2.8, width + 3.5 + 0.25)
            for _, bar in levels:
                rect(cell, "Via1", -3.095, bar - 0.095, -2.905, bar + 0.095)
        if kind == "pmosHV":
            if well is None:
                rect(cell, "Metal1", -3.2, -3.75, -2.7, -reach)
            high = levels[-1][0] + 1.0 if len(levels) > 1 else width
            rect(cell, "NWell", -1.3, -4.3, max(right, (count - 1) * step + 1.0) + 1.3, high + 1.3)
            if well is not None:
                device.exit(well, -3.0, -3.5)
        else:
            device.exit("vss", -3.0, -3.5)
        return device

    def resistor(self, name, kind, w, l, bends, plus, minus):
        """rppd or rhigh folded by the PCell, both heads brought out on Metal1 tabs."""
        device = Device(self, name)
        cell = device.cell
        core = self.pcell(cell, kind, 0, 0, w=w, l=l, b=str(bends), ps="0.18u")
        heads = self.boxes(core, "Metal1", 2)
        top = max(box.top for box in self.boxes(core, "PolyRes"))
        for net, head in zip((plus, minus), heads):
            half = min(0.3, head.width() / 2)
            x = head.center().x
            if head.width() > 3:
                x = head.right - 1.0 if head.center().y > top / 2 else head.left + 1.0
            if head.center().y > top / 2:
                self.rect(cell, "Metal1", x - half, head.bottom, x + half, head.top + 1.4)
                device.exit(net, x, head.top + 1.1)
            else:
                self.rect(cell, "Metal1", x - half, head.bottom - 1.4, x + half, head.top)
                device.exit(net, x, head.bottom - 1.1)
        return device

    def res(self, name, kind, width, stripe, bends, plus, minus):
        """resistor() with the width and the stripe length in um."""
        return self.resistor(name, kind, f"{width}u", f"{stripe}u", bends, plus, minus)

    def capacitor(self, name, side, top_plate, bottom_plate):
        """cmim with its bottom plate brought out below on Metal5 and its top plate above on TopMetal1."""
        device = Device(self, name)
        cell = device.cell
        rect = self.rect
        self.pcell(cell, "cmim", 0, 0, w=side, l=side)
        size = float(side.rstrip("u"))

        # Bottom plate tab
        rect(cell, "Metal5", 0.5, -2.6, 1.5, 0)
        self.via_stack(cell, 1.0, -2.1, "Metal3", "Metal5")
        device.exits.append((bottom_plate, 1.0, -2.1))

        # Top plate tab through TopVia1
        x = size - 1.5
        rect(cell, "TopMetal1", x - 1.0, size - 1.0, x + 1.0, size + 3.6)
        rect(cell, "TopVia1", x - 0.21, size + 2.39, x + 0.21, size + 2.81)
        rect(cell, "Metal5", x - 0.5, size + 2.1, x + 0.5, size + 3.1)
        self.via_stack(cell, x, size + 2.6, "Metal3", "Metal5")
        device.exits.append((top_plate, x, size + 2.6))
        return device

    def substrate_tap(self, name, net="vss"):
        device = Device(self, name)
        self.pcell(device.cell, "ptap1", 0, 0, w="1u", l="1u")
        device.exit(net, 0.5, 0.5)
        return device

    # Rows, channels and lanes

    def route(self, rows, tracks, quiet=()):
        """Place the rows bottom first, and join their exits by the tracks of each row's channel and the lanes.

        rows: lists of devices, left to right. tracks: for each row, the Metal4 track of each net
        that leaves it, counted up from the row. quiet: nets that keep an empty lane between them
        and the other lanes.
        """
        rect, top = self.rect, self.top

        # Line each row up from the left
        placed_rows = []
        for row in rows:
            x = 0.0
            extents = [device.cell.dbbox() for device in row]
            shift = -min(box.bottom for box in extents)
            placed, exits = [], []
            for device, extent in zip(row, extents):
                offset_x = snap(x - extent.left)
                placed.append((device, offset_x))
                for net, exit_x, exit_y in device.exits:
                    exits.append((net, snap(exit_x + offset_x), exit_y + shift, device.name))
                x += extent.width() + self.gap
            placed_rows.append({"placed": placed, "exits": exits, "shift": shift,
                                "height": max(box.top for box in extents) + shift, "right": x})

        # Check that no two nets' Metal3 exits of a row touch
        for row in placed_rows:
            exits = row["exits"]
            for first in range(len(exits)):
                for second in range(first + 1, len(exits)):
                    net_a, xa, _, name_a = exits[first]
                    net_b, xb, _, name_b = exits[second]
                    if net_a != net_b and abs(xa - xb) < PAD + 0.25:
                        raise RuntimeError(f"exits of {name_a} ({net_a}) and {name_b} ({net_b}) collide at x {xa}")

        # Nets in more than one row, and the ports, run on a Metal5 lane right of the rows
        row_nets = [{net for net, *_ in row["exits"]} for row in placed_rows]
        lane_nets = sorted({net for nets in row_nets for net in nets if sum(net in other for other in row_nets) > 1}
                           | set(self.ports))
        lane_left = max(row["right"] for row in placed_rows) + 3.0
        lane_order = [net for net in lane_nets if net not in quiet] + [None] + [net for net in lane_nets if net in quiet]
        lane_x = {net: snap(lane_left + index * self.lane_pitch) for index, net in enumerate(lane_order) if net}

        # Span each net's track from its first exit to its last, or to its lane
        for number, (row, track) in enumerate(zip(placed_rows, tracks)):
            spans = {}
            for net, x, _, _ in row["exits"]:
                low, high = spans.get(net, (x, x))
                spans[net] = (min(low, x), max(high, x))
            for net in spans:
                if net in lane_x:
                    spans[net] = (spans[net][0], lane_x[net])
            if set(spans) != set(track):
                raise RuntimeError(f"row {number}: the track table lists {sorted(set(track) ^ set(spans))} wrongly")
            for first in spans:
                for second in spans:
                    if first < second and track[first] == track[second]:
                        (low_a, high_a), (low_b, high_b) = spans[first], spans[second]
                        if low_a <= high_b + PAD + 0.6 and low_b <= high_a + PAD + 0.6:
                            raise RuntimeError(f"row {number}: {first} and {second} overlap on track {track[first]}")
            row["spans"], row["track"], row["tracks"] = spans, track, max(track.values()) + 1
            print(f"row {number}: {row['right']:.1f} um wide, {row['height']:.1f} um high, {row['tracks']} tracks")

        # Stack rows and channels, then draw the instances, exits, tracks and lanes
        bottom = 0.0
        lane_span = {}
        for row in placed_rows:
            for device, offset_x in row["placed"]:
                top.insert(pya.DCellInstArray(device.cell.cell_index(),
                                              pya.DTrans(pya.DVector(offset_x, snap(bottom + row["shift"])))))
            channel = bottom + row["height"] + self.margin
            track_y = {net: snap(channel + 0.5 + index * self.pitch) for net, index in row["track"].items()}
            for net, x, y, _ in row["exits"]:
                y = snap(bottom + y)
                rect(top, "Metal3", x - STRAP_WIDTH / 2, y, x + STRAP_WIDTH / 2, track_y[net])
                self.via_stack(top, x, track_y[net], "Metal3", "Metal4")
            for net, (low, high) in row["spans"].items():
                rect(top, "Metal4", low - PAD / 2, track_y[net] - TRACK_WIDTH / 2, high + PAD / 2,
                     track_y[net] + TRACK_WIDTH / 2)
                if net in lane_x:
                    self.via_stack(top, lane_x[net], track_y[net], "Metal4", "Metal5")
                    low_y, high_y = lane_span.get(net, (track_y[net], track_y[net]))
                    lane_span[net] = (min(low_y, track_y[net]), max(high_y, track_y[net]))
            bottom = channel + 0.5 + row["tracks"] * self.pitch + self.margin

        for net, (low, high) in lane_span.items():
            rect(top, "Metal5", lane_x[net] - LANE_WIDTH / 2, low - PAD / 2, lane_x[net] + LANE_WIDTH / 2, high + PAD / 2)

        # Label the ports on their lanes
        for net in self.ports:
            if net not in lane_span:
                raise RuntimeError(f"port {net} has no lane; no device of the block uses it")
            low, _ = lane_span[net]
            top.shapes(self.layout.layer(*METAL5_TEXT)).insert(pya.DText(net, pya.DTrans(pya.DVector(lane_x[net], low))))

    def write(self):
        """Write build/gds/NAME.gds and print the block's size."""
        os.makedirs("build/gds", exist_ok=True)
        self.layout.write(f"build/gds/{self.name}.gds")
        box = self.top.dbbox()
        print(f"{self.name}: {box.width():.1f} um by {box.height():.1f} um, {box.width() * box.height():.0f} um2")
