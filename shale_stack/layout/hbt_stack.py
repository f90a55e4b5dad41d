from dataclasses import dataclass

import klayout.db as db

from ..netlist import microns, q1_base, q2_base
from .draw import Canvas, box, nm


class FloorplanError(ValueError):
    pass


# SPACINGS in nm
ROUTE = 400            # base route width outside the device
STACK = 1200           # side of a via stack from Metal1 to Metal5
GAP = 1000             # between neighbouring parts of a zone
BUS = 1000             # bias bus width
PLATE_SPACE = 600      # between cap plates (MIM.b and wide Metal5)
PLANE_SPACE = 1000     # between wide planes of different nets
STRAP_INSET = 1100     # Metal2 and up keep this far from the device origin row
TOP_BAR = 2000         # TopMetal1 bar width
RING = 1000            # ptap1 ring bar width


def cmim_cell(canvas, cap):
    return canvas.pcell("cmim", w=microns(cap.w), l=microns(cap.l))


def rppd_cell(canvas, resistor):
    return canvas.pcell("rppd", w=microns(resistor.w), l=microns(resistor.l), b=resistor.bends)


@dataclass
class NpnShape:
    ring: db.Box
    ring_width: int
    extent: db.Box
    collector: db.Box
    base: db.Box
    emitter: db.Box


@dataclass
class Device:
    trans: db.Trans
    mirrored: bool
    ring: db.Box
    extent: db.Box
    collector: db.Box
    base: db.Box
    emitter: db.Box
    slot: tuple = (0, 0)


def npn_shape(canvas, nx):
    cell = canvas.pcell("npn13G2", Nx=nx)
    pins = canvas.shapes_of(cell, 8, 2)
    emitter = canvas.shapes_of(cell, 10, 0)
    index = canvas.layout.find_layer(1, 0)
    activ = db.Region(cell.begin_shapes_rec(index)).merged()
    rings = [polygon for polygon in activ.each() if polygon.holes() > 0]
    extent = canvas.shapes_of(cell, 14, 0)
    if len(pins) != 2 or len(emitter) != 1 or len(rings) != 1 or len(extent) != 1:
        raise FloorplanError("the npn13G2 PCell has an unexpected shape")
    ring = rings[0]
    hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
    return NpnShape(ring=ring.bbox(), ring_width=hole.left - ring.bbox().left,
                    extent=extent[0], collector=max(pins, key=lambda b: b.center().y),
                    base=min(pins, key=lambda b: b.center().y), emitter=emitter[0])


def column(shape, count, x, overlap):
    """Devices in one column, every second one mirrored so pairs share a collector strap."""
    devices = []
    y = 0
    for index in range(count):
        mirrored = index % 2 == 1
        if index > 0:
            if mirrored:
                y += 2 * shape.ring.top - overlap
            else:
                y += -2 * shape.ring.bottom - overlap
        trans = db.Trans(db.Trans.M0, x, y) if mirrored else db.Trans(x, y)
        devices.append(Device(trans=trans, mirrored=mirrored,
                              ring=shape.ring.transformed(trans),
                              extent=shape.extent.transformed(trans),
                              collector=shape.collector.transformed(trans),
                              base=shape.base.transformed(trans),
                              emitter=shape.emitter.transformed(trans)))
    for index, device in enumerate(devices):
        low = device.extent.bottom if index == 0 else \
            (devices[index - 1].ring.top + device.ring.bottom) // 2
        high = device.extent.top if index == count - 1 else \
            (device.ring.top + devices[index + 1].ring.bottom) // 2
        device.slot = (low, high)
    return devices


def collector_straps(devices, shape):
    """Spans between facing collector rows: (metal1 box, upper-metal box) per pair or lone device."""
    straps = []
    for index in range(0, len(devices), 2):
        first = devices[index]
        if index + 1 < len(devices):
            second = devices[index + 1]
            low, high = first.collector.bottom, second.collector.top
            inner_low = first.trans.disp.y + STRAP_INSET
            inner_high = second.trans.disp.y - STRAP_INSET
        else:
            low = first.collector.bottom
            high = first.trans.disp.y + shape.ring.top - shape.ring_width - 200
            inner_low = first.trans.disp.y + STRAP_INSET
            inner_high = high
        left, right = first.collector.left, first.collector.right
        straps.append((box(left, low, right, high), box(left, inner_low, right, inner_high)))
    return straps


class CapBank:
    """One cap_cmim per device, in the device's row, bottom plate to the base by a via stack."""

    def __init__(self, canvas, cap):
        self.cell = cmim_cell(canvas, cap)
        self.plate = canvas.shapes_of(self.cell, 67, 0)[0]
        self.top_plate = canvas.shapes_of(self.cell, 126, 0)[0]

    @property
    def width(self):
        return self.plate.width()


def draw_hbt_stack(design):
    canvas = Canvas("hbt_stack")
    geometry = design.geometry
    overlap = nm(geometry.ring_overlap)
    margin = nm(geometry.margin)
    channel = nm(geometry.channel)

    q1_shape = npn_shape(canvas, design.q1.nx)
    q2_shape = npn_shape(canvas, design.q2.nx)
    coupling = CapBank(canvas, design.q1_coupling)
    cb = CapBank(canvas, design.cb)
    ballast1 = rppd_cell(canvas, design.q1_ballast)
    ballast2 = rppd_cell(canvas, design.q2_ballast)

    # X FLOORPLAN, left to right
    coupling_left = 0
    coupling_stack = coupling_left + coupling.width
    ballast1_box = canvas.shapes_of(ballast1, 14, 0)[0]
    ballast1_x = coupling_stack + STACK + GAP - ballast1_box.left
    bus1_left = ballast1_x + ballast1_box.right + GAP
    q1_left = bus1_left + BUS + GAP
    q1_x = q1_left - q1_shape.extent.left
    channel_left = q1_x + q1_shape.extent.right
    q2_left = channel_left + channel
    q2_x = q2_left - q2_shape.extent.left
    q2_right = q2_x + q2_shape.extent.right
    bus2_left = q2_right + GAP
    ballast2_box = canvas.shapes_of(ballast2, 14, 0)[0]
    ballast2_x = bus2_left + BUS + GAP - ballast2_box.left
    cb_stack = ballast2_x + ballast2_box.right + GAP
    cb_left = cb_stack + STACK
    divider_left = cb_left + cb.width + GAP

    q1 = column(q1_shape, design.q1.instances, q1_x, overlap)
    q2 = column(q2_shape, design.q2.instances, q2_x, overlap)
    for device in q1:
        canvas.place(canvas.pcell("npn13G2", Nx=design.q1.nx), device.trans)
    for device in q2:
        canvas.place(canvas.pcell("npn13G2", Nx=design.q2.nx), device.trans)
    bottom = min(q1[0].extent.bottom, q2[0].extent.bottom)
    top = max(q1[-1].extent.top, q2[-1].extent.top)

    # Q1 EMITTERS TO THE GROUND PLANE
    ground_plane = box(q1_left + 200, bottom, channel_left - PLANE_SPACE, top)
    canvas.rect("Metal3", ground_plane)
    canvas.rect("Metal4", ground_plane)
    for device in q1:
        canvas.vias("Via2", device.emitter)
        canvas.vias("Via3", device.emitter)

    # Q1 COLLECTORS TO MID
    for strap, inner in collector_straps(q1, q1_shape):
        metal1 = box(strap.left, strap.bottom, channel_left + GAP, strap.top)
        metal2 = box(inner.left, inner.bottom, channel_left + GAP, inner.top)
        canvas.rect("Metal1", metal1)
        canvas.rect("Metal2", metal2)
        canvas.vias("Via1", metal2)

    # MID CHANNEL
    channel_box = box(channel_left, bottom, q2_left, top)
    channel_plate = box(channel_left + 200, bottom, q2_left, top)
    canvas.rect("Metal2", channel_box)
    canvas.rect("Metal3", channel_plate)
    canvas.rect("Metal4", channel_plate)
    canvas.vias("Via2", channel_plate)
    canvas.vias("Via3", channel_plate)

    # Q2 EMITTERS TO MID
    for device in q2:
        bar = device.emitter
        canvas.rect("Metal2", box(channel_left + GAP, bar.bottom, bar.right, bar.top))
        canvas.rect("Metal3", box(channel_left + GAP, bar.bottom, bar.right, bar.top))
        canvas.vias("Via2", bar)

    # Q2 COLLECTORS TO OUT
    out_straps = []
    for strap, inner in collector_straps(q2, q2_shape):
        canvas.rect("Metal1", strap)
        canvas.stack(inner, "Metal2", "Metal5")
        canvas.vias("Via1", inner)
        canvas.vias("TopVia1", inner)
        out_straps.append(inner)

    # C12 AND CMID ON THE CHANNEL
    c12 = cmim_cell(canvas, design.c12)
    cmid = cmim_cell(canvas, design.cmid)
    c12_plate = canvas.shapes_of(c12, 67, 0)[0]
    cmid_plate = canvas.shapes_of(cmid, 67, 0)[0]
    room = channel_plate.width() - 400
    if max(c12_plate.width(), cmid_plate.width()) > room:
        raise FloorplanError(f"C12 or CMID is wider than the MID channel "
                             f"({room / 1000:.2f} um); widen geometry.channel")
    if c12_plate.height() + cmid_plate.height() + PLATE_SPACE > top - bottom - 2 * 300:
        raise FloorplanError("C12 and CMID do not fit above each other beside the stack")
    middle = (channel_plate.left + channel_plate.right) // 2
    c12_high = max(q2[-1].extent.top, bottom + cmid_plate.height() + c12_plate.height() + 1200)
    c12_trans = db.Trans(middle - c12_plate.center().x, min(top, c12_high) - 300 - c12_plate.top)
    cmid_trans = db.Trans(middle - cmid_plate.center().x, bottom + 300 - cmid_plate.bottom)
    canvas.place(c12, c12_trans)
    canvas.place(cmid, cmid_trans)
    canvas.vias("Via4", c12_plate.transformed(c12_trans))
    canvas.vias("Via4", cmid_plate.transformed(cmid_trans))

    # OUT ON TOPMETAL1
    c12_top = canvas.shapes_of(c12, 126, 0)[0].transformed(c12_trans)
    out_plane = box(out_straps[0].left, out_straps[0].bottom, out_straps[-1].right,
                    max(out_straps[-1].top, out_straps[0].bottom + 2 * TOP_BAR))
    canvas.rect("TopMetal1", out_plane)
    joint_low = max(c12_top.bottom, out_plane.bottom)
    joint_high = min(c12_top.top, out_plane.top)
    if joint_high - joint_low < TOP_BAR:
        # C12 does not face the straps, so a riser along the plane's edge meets it
        joint_low = c12_top.bottom
        joint_high = c12_top.bottom + TOP_BAR
        canvas.rect("TopMetal1", box(out_plane.left, min(out_plane.bottom, joint_low),
                                     out_plane.left + TOP_BAR, max(out_plane.top, joint_high)))
    canvas.rect("TopMetal1", box(c12_top.left + GAP, joint_low, out_plane.left + GAP, joint_high))

    # GROUND ON TOPMETAL1 RIGHT ABOVE THE Q1 EMITTERS, and the CMID top plate onto it
    ground_top = box(ground_plane.left, bottom, ground_plane.right, top)
    canvas.stack(ground_top, "Metal4", "TopMetal1")
    cmid_top = canvas.shapes_of(cmid, 126, 0)[0].transformed(cmid_trans)
    canvas.rect("TopMetal1", box(ground_top.right - GAP, cmid_top.bottom, cmid_top.left + GAP,
                                 cmid_top.bottom + max(TOP_BAR, cmid_top.height() // 2)))

    # Q1 BASES: INPUT CAP, BALLAST, B1 BUS
    side_bank(canvas, q1, coupling, ballast1, left=True, cap_edge=coupling_left,
              stack_left=coupling_stack, ballast_x=ballast1_x, bus_left=bus1_left,
              names=[q1_base(index) for index in range(len(q1))])
    bus1 = box(bus1_left, bottom, bus1_left + BUS, top)
    canvas.rect("Metal2", bus1)

    # Q2 BASES: CB, BALLAST, B2 BUS
    side_bank(canvas, q2, cb, ballast2, left=False, cap_edge=cb_left,
              stack_left=cb_stack, ballast_x=ballast2_x, bus_left=bus2_left,
              names=[q2_base(index) for index in range(len(q2))])

    # TOP PLATE BARS: IN over the input caps, VSS over the CBs
    in_bar = top_plate_bar(canvas, coupling, q1, coupling_left)
    cb_bar = top_plate_bar(canvas, cb, q2, cb_left)

    # Q2 BASE DIVIDER
    divider_top = rppd_cell(canvas, design.divider_top)
    divider_bottom = rppd_cell(canvas, design.divider_bottom)
    pins_bottom = sorted(canvas.shapes_of(divider_bottom, 8, 2), key=lambda b: b.center().y)
    pins_top = sorted(canvas.shapes_of(divider_top, 8, 2), key=lambda b: b.center().y)
    body_bottom = canvas.shapes_of(divider_bottom, 14, 0)[0]
    body_top = canvas.shapes_of(divider_top, 14, 0)[0]
    joint_y = top - 1000
    bottom_trans = db.Trans(divider_left - body_bottom.left, joint_y - pins_bottom[1].center().y)
    top_trans = db.Trans(divider_left + body_bottom.width() + GAP - body_top.left,
                         joint_y - pins_top[1].center().y)
    canvas.place(divider_bottom, bottom_trans)
    canvas.place(divider_top, top_trans)
    joint_low = pins_bottom[1].transformed(bottom_trans)
    joint_high = pins_top[1].transformed(top_trans)
    ground_pin = pins_bottom[0].transformed(bottom_trans)
    supply_pin = pins_top[0].transformed(top_trans)
    riser_top = top + margin // 2 + 400
    canvas.rect("Metal1", box(joint_low.left, joint_low.bottom, joint_high.right, joint_high.top))
    canvas.rect("Metal1", box(joint_low.left, joint_low.bottom, joint_low.right, riser_top))
    b2_run = box(bus2_left, riser_top - 400, joint_low.right, riser_top)
    canvas.rect("Metal2", b2_run)
    canvas.vias("Via1", box(joint_low.left, riser_top - 400, joint_low.right, riser_top))
    bus2 = box(bus2_left, bottom, bus2_left + BUS, riser_top)
    canvas.rect("Metal2", bus2)

    # GUARD RING
    content = canvas.top.bbox()
    inner = content.enlarged(margin, margin)
    ground_plane = box(ground_plane.left, inner.bottom - RING, ground_plane.right,
                       inner.top + RING)
    canvas.rect("Metal3", ground_plane)
    canvas.rect("Metal4", ground_plane)
    ring_bars = [
        box(inner.left - RING, inner.bottom - RING, inner.right + RING, inner.bottom),
        box(inner.left - RING, inner.top, inner.right + RING, inner.top + RING),
        box(inner.left - RING, inner.bottom, inner.left, inner.top),
        box(inner.right, inner.bottom, inner.right + RING, inner.top),
    ]
    for bar in ring_bars:
        tap = canvas.pcell("ptap1", w=f"{bar.width() / 1000:.3f}u", l=f"{bar.height() / 1000:.3f}u")
        canvas.place(tap, db.Trans(bar.left, bar.bottom))
        canvas.rect("Metal1", bar)

    # ground returns onto the ring
    canvas.rect("Metal1", box(ground_pin.left, inner.bottom, ground_pin.right, ground_pin.top))
    for bar in ring_bars[:2]:
        joint = box(ground_plane.left, bar.bottom, ground_plane.right, bar.top)
        canvas.stack(joint, "Metal1", "Metal4")
    ring_landing = box(cb_bar.left, inner.top - 1200, cb_bar.right, inner.top + RING)
    canvas.stack(ring_landing, "Metal1", "Metal5")
    canvas.vias("TopVia1", ring_landing)
    canvas.rect("TopMetal1", box(cb_bar.left, cb_bar.bottom, cb_bar.right, ring_landing.top))

    # PORT LABELS
    def centre(shape):
        return shape.center().x, shape.center().y

    canvas.label("TopMetal1", "OUT", *centre(out_plane))
    canvas.label("Metal2", "MID", *centre(channel_box))
    canvas.label("TopMetal1", "IN", *centre(in_bar))
    canvas.label("Metal2", "B1", *centre(bus1))
    canvas.label("Metal2", "B2", *centre(bus2))
    canvas.rect("Metal1", box(supply_pin.left, supply_pin.bottom - 600, supply_pin.right,
                              supply_pin.top))
    canvas.label("Metal1", "VCC", supply_pin.center().x, supply_pin.bottom - 300)
    canvas.label("Metal1", "VSS", *centre(ring_bars[0]))
    canvas.label("TopMetal1", "VSS", *centre(ground_top))

    extent = canvas.top.bbox()
    canvas.top.transform(db.Trans(-extent.left, -extent.bottom))
    return canvas


def side_bank(canvas, devices, bank, ballast, left, cap_edge, stack_left, ballast_x,
              bus_left, names):
    pins = sorted(canvas.shapes_of(ballast, 8, 2), key=lambda b: b.center().y)
    for device, name in zip(devices, names):
        low, high = device.slot
        plate_low = low + PLATE_SPACE // 2
        plate_high = high - PLATE_SPACE // 2
        if bank.plate.height() > plate_high - plate_low:
            raise FloorplanError(f"a {bank.plate.height() / 1000:.2f} um cap plate does not fit "
                                 f"the {(high - low) / 1000:.2f} um row; shorten its l")
        centre_y = (plate_low + plate_high) // 2
        trans = db.Trans(cap_edge - bank.plate.left, centre_y - bank.plate.center().y)
        canvas.place(bank.cell, trans)
        plate = bank.plate.transformed(trans)

        route_y = device.base.center().y
        stack = box(stack_left, route_y - STACK // 2, stack_left + STACK, route_y + STACK // 2)
        canvas.stack(stack, "Metal1", "Metal5")
        joint_low = min(stack.bottom, centre_y - STACK // 2)
        joint_high = max(stack.top, centre_y + STACK // 2)
        if left:
            canvas.rect("Metal5", box(plate.right - 300, joint_low, stack.right, joint_high))
        else:
            canvas.rect("Metal5", box(stack.left, joint_low, plate.left + 300, joint_high))

        # base route: wide outside the device, pin-high inside it
        if left:
            canvas.rect("Metal1", box(stack.left, route_y - ROUTE // 2, device.extent.left,
                                      route_y + ROUTE // 2))
            canvas.rect("Metal1", box(device.extent.left - 100, device.base.bottom,
                                      device.base.left + 300, device.base.top))
        else:
            canvas.rect("Metal1", box(device.extent.right, route_y - ROUTE // 2, stack.right,
                                      route_y + ROUTE // 2))
            canvas.rect("Metal1", box(device.base.right - 300, device.base.bottom,
                                      device.extent.right + 100, device.base.top))
        canvas.label("Metal1", name, (stack.left + stack.right) // 2, route_y)

        # ballast from the route toward the collector side, far pin to the bias bus
        upward = not device.mirrored
        near, far = (pins[0], pins[1]) if upward else (pins[1], pins[0])
        trans = db.Trans(ballast_x, route_y - near.center().y)
        canvas.place(ballast, trans)
        far_pin = far.transformed(trans)
        stub_low = far_pin.center().y - ROUTE // 2
        stub_high = far_pin.center().y + ROUTE // 2
        if left:
            stub = box(far_pin.left, stub_low, bus_left + BUS, stub_high)
        else:
            stub = box(bus_left, stub_low, far_pin.right, stub_high)
        canvas.rect("Metal1", stub)
        via_area = box(bus_left, stub_low, bus_left + BUS, stub_high)
        canvas.rect("Metal2", via_area)
        canvas.vias("Via1", via_area)


def top_plate_bar(canvas, bank, devices, cap_edge):
    """A TopMetal1 bar down the middle of the top plates of one cap bank."""
    top_plate = bank.top_plate.moved(cap_edge - bank.plate.left, 0)
    low = min(device.slot[0] for device in devices)
    high = max(device.slot[1] for device in devices)
    middle = top_plate.center().x
    bar = box(middle - TOP_BAR // 2, low + PLATE_SPACE, middle + TOP_BAR // 2, high - PLATE_SPACE)
    canvas.rect("TopMetal1", bar)
    return bar
