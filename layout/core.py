# unaided-press core layout: the kit's PCells placed by hand, straight wires, one top cell a block.
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/core.py [-rd png=doc]
# Writes build/gds/{cell}.gds for each block drawn (rect, pstage); with png, {cell}.png there too.
# Coordinates in um, snapped to 5 nm. Sizes are those of cells/{cell}.spice (LVS compares them).
# Current: the 3.5 mA inductor peak, taken as DC against the kit's process specification (Metal1
# 1 mA/um, 0.36 mA below 0.36 um; Metal2 and Metal3 2 mA/um; 0.3 mA a contact, 0.4 mA a via):
# 4 um Metal2 buses (8 mA), 4-8 um Metal3 spines (8-16 mA), 64 or more Via2 (4 x 4 um at 0.5 um
# pitch) where a bus joins its spine, 8 Via1 on each strip; the most loaded strips, LS1's (9 drain
# strips), carry 0.39 mA each, of which at most 0.21 mA runs along the 0.16 um Metal1 (0.36 mA).
import os
import pya

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001

L = {n: ly.layer(*ld) for n, ld in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "M2text": (10, 25)}.items()}


def snap(v):
    return round(v * 200) / 200.0


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(L[layer]).insert(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def cuts(cell, layer, x1, y1, x2, y2, size, pitch):
    """An array of square cuts (Cont, Via1, Via2) centred in a box."""
    nx = max(1, int((x2 - x1 - size) / pitch) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch) + 1)
    x0 = (x1 + x2 - (nx - 1) * pitch - size) / 2
    y0 = (y1 + y2 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = snap(x0 + i * pitch), snap(y0 + j * pitch)
            box(cell, layer, x, y, x + size, y + size)


TAPCUTS = {}                          # tap contacts placed, by cell and 1 um grid square


def tapcut(cell, x, y):
    """One 0.16 um tap contact at (x, y), unless it would come nearer than 0.25 um to one already
    placed where rails cross (overlapping cuts merge into a contact bar, CntB.a)."""
    c, kx, ky = cell.cell_index(), int(x // 1), int(y // 1)
    for i in (-1, 0, 1):
        for j in (-1, 0, 1):
            for (u, v) in TAPCUTS.get((c, kx + i, ky + j), ()):
                if abs(u - x) < 0.41 and abs(v - y) < 0.41:
                    return
    TAPCUTS.setdefault((c, kx, ky), []).append((x, y))
    box(cell, "Cont", x, y, x + 0.16, y + 0.16)


def rail(cell, x1, y1, x2, y2, ptap=True):
    """Tap rail of Activ, Cont and Metal1, 0.5 um wide; pSD 0.03 past it for a p-tie (an n-tie is
    n+ by default; its NWell is drawn by the caller). One row of contacts at 0.4 um pitch (LU.d: no
    tap Activ more than 6 um past a contact)."""
    box(cell, "Activ", x1, y1, x2, y2)
    box(cell, "Metal1", x1, y1, x2, y2)
    if ptap:
        box(cell, "pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    if x2 - x1 >= y2 - y1:
        n = int((x2 - x1 - 0.36) / 0.4) + 1
        for i in range(n):
            tapcut(cell, snap(x1 + 0.17 + i * 0.4), snap((y1 + y2) / 2 - 0.08))
    else:
        n = int((y2 - y1 - 0.36) / 0.4) + 1
        for i in range(n):
            tapcut(cell, snap((x1 + x2) / 2 - 0.08), snap(y1 + 0.17 + i * 0.4))


def ring(cell, x1, y1, x2, y2, w=0.5, ptap=True):
    """Tap ring, w wide, outer edge on the box."""
    for (a, b, c, d) in [(x1, y1, x2, y1 + w), (x1, y2 - w, x2, y2), (x1, y1, x1 + w, y2), (x2 - w, y1, x2, y2)]:
        rail(cell, a, b, c, d, ptap)


def via12(cell, x1, y1, x2, y2, to3=True):
    """Metal1 to Metal2 (and Metal3) over a box: Via1 and Via2 arrays at 0.5 um pitch (0.19 cuts,
    0.31 apart: V1.b1 and Vn.b1 ask 0.29 in an array)."""
    box(cell, "Metal2", x1, y1, x2, y2)
    cuts(cell, "Via1", x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05, 0.19, 0.5)
    if to3:
        cuts(cell, "Via2", x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05, 0.19, 0.5)


class Row:
    """One multi-finger PCell, finger width 10 um, with its wiring in the top cell: Metal2 bus for
    the drain strips (odd) in the lower half, for the source strips (even, the PCell's first) in the
    upper half; Via1 on each strip under its own bus only; a GatPoly strap over the gate ends at the
    top, contacted to a Metal1 strap."""
    FW = 10.0                     # finger width, um
    D_BUS = (0.5, 4.5)            # Metal2 bus, drain strips
    S_BUS = (5.5, 9.5)            # Metal2 bus, source strips
    G_M1 = (10.25, 10.55)         # Metal1 gate strap (0.25 um above the strips' ends, M1.b 0.18)

    def __init__(self, top, kind, w, l, ng, x0, y0, s, d, g):
        self.pitch = {"nmosHV": 0.83, "pmosHV": 0.78}[kind]
        self.l, self.ng, self.x0, self.y0 = l, ng, x0, y0
        self.net = {"s": s, "d": d, "g": g}
        pc = ly.create_cell(kind, "SG13_dev", {"w": "%gu" % w, "l": "%gu" % l, "ng": ng})
        top.insert(pya.DCellInstArray(pc.cell_index(), pya.DTrans(pya.DVector(x0, y0))))
        self.width = self.pitch * ng + 0.3          # Activ, x0 .. x0 + width
        # strips: Metal1 0.16 wide at x0 + 0.07 + k pitch; widened to 0.29 under the vias
        for k in range(ng + 1):
            cx = x0 + 0.15 + k * self.pitch
            lo, hi = self.S_BUS if k % 2 == 0 else self.D_BUS
            box(top, "Metal1", cx - 0.145, y0 + lo, cx + 0.145, y0 + hi)
            cuts(top, "Via1", cx - 0.095, y0 + lo + 0.05, cx + 0.095, y0 + hi - 0.05, 0.19, 0.5)
        for lo, hi in (self.S_BUS, self.D_BUS):
            box(top, "Metal2", x0 - 0.2, y0 + lo, x0 + self.width + 0.2, y0 + hi)
        # gate strap: GatPoly 0.4 tall 0.18 above Activ (Gat.d 0.07), Cont 0.32 from Activ (Cnt.e 0.14)
        gx1, gx2 = x0 + 0.34, x0 + 0.34 + (ng - 1) * self.pitch + l
        box(top, "GatPoly", gx1, y0 + 10.18, gx2, y0 + 10.58)
        cuts(top, "Cont", gx1 + 0.07, y0 + 10.32, gx2 - 0.07, y0 + 10.48, 0.16, 0.4)
        box(top, "Metal1", gx1, y0 + self.G_M1[0], gx2, y0 + self.G_M1[1])
        self.gx = (gx1, gx2)

    def tap(self, top, net, x1, x2, y1=-1e9, y2=1e9):
        """Join this row's Metal2 of net to a Metal3 spine over x1..x2 (and y1..y2)."""
        for part, (lo, hi) in (("s", self.S_BUS), ("d", self.D_BUS)):
            if self.net[part] == net and y1 <= self.y0 + lo and self.y0 + hi <= y2:
                box(top, "Metal2", x1, self.y0 + lo, x2, self.y0 + hi)
                cuts(top, "Via2", x1 + 0.1, self.y0 + lo + 0.1, x2 - 0.1, self.y0 + hi - 0.1, 0.19, 0.5)
        if self.net["g"] == net and y1 <= self.y0 + self.G_M1[0] and self.y0 + self.G_M1[1] <= y2:
            via12(top, max(x1, self.gx[0]), self.y0 + self.G_M1[0], min(x2, self.gx[1]), self.y0 + self.G_M1[1])


def label(top, net, x, y):
    top.shapes(L["M2text"]).insert(pya.DText(net, pya.DTrans(pya.DVector(snap(x), snap(y)))))


def rect():
    """Gate cross-coupled rectifier (cells/rect.spice). Rows, bottom to top: MN1, MN2 in a p-tie
    ladder; MP1a, MP2a, MP2b, MP1b (each PMOS as two 1000 um halves, common centroid) in an n-tie
    ladder on VRECT inside one NWell; a p-tie ring round the whole. Metal3 spines, 8 um wide, run
    up the block: PZP on the left, VSS / VRECT in the middle, PZN on the right (mirror images)."""
    top = ly.create_cell("rect")
    WP = 0.78 * 100 + 0.3           # PMOS half row, Activ width (78.3 um)
    WN = 0.83 * 80 + 0.3            # NMOS row (66.7 um)
    dxn = snap((WP - WN) / 2)       # NMOS rows centred under the PMOS rows
    P = 12.5                        # row pitch: tap rail 1.0 um below Activ, 0.42 um above the gate strap
    rows = []
    # NMOS: w=800u l=0.45u ng=80 each (13 Ohm at Vgs 1.0 V slow_cold); S = VSS
    rows.append(Row(top, "nmosHV", 800, 0.45, 80, dxn, 0.0, "VSS", "PZP", "PZN"))        # MN1
    rows.append(Row(top, "nmosHV", 800, 0.45, 80, dxn, P, "VSS", "PZN", "PZP"))          # MN2
    # PMOS: w=2000u l=0.4u ng=200 each, drawn as two 1000u ng=100 halves in parallel; S = VRECT
    yp = 27.2                       # NWell 1.0 um above the NMOS ladder's top rail
    for k, (d, g) in enumerate([("PZP", "PZN"), ("PZN", "PZP"), ("PZN", "PZP"), ("PZP", "PZN")]):
        rows.append(Row(top, "pmosHV", 1000, 0.4, 100, 0.0, yp + k * P, "VRECT", d, g))
    # p-tie ladder of the NMOS rows, and the ring round the whole block (VSS)
    xo1, xo2 = -3.62, WP + 3.62
    for k in range(3):
        rail(top, xo1, k * P - 1.5, xo2, k * P - 1.0)
    ytop = yp + 3 * P + 11.5 + 0.62 + 1.0 + 0.5
    ring(top, xo1, -1.5, xo2, ytop)
    # n-tie ladder of the PMOS rows (VRECT) and their NWell, 0.62 um past the n-ties
    xi1, xi2 = -1.5, WP + 1.5
    for k in range(5):
        rail(top, xi1, yp + k * P - 1.5, xi2, yp + k * P - 1.0, ptap=False)
    for x in (xi1, xi2 - 0.5):
        rail(top, x, yp - 1.5, x + 0.5, yp + 3 * P + 11.5, ptap=False)
    box(top, "NWell", xi1 - 0.62, yp - 1.5 - 0.62, xi2 + 0.62, yp + 3 * P + 11.5 + 0.62)
    # Metal3 spines and their vias
    spines = {"PZP": (4.0, 12.0), "PZN": (WP - 12.0, WP - 4.0), "S": (WP / 2 - 4.0, WP / 2 + 4.0)}
    ybot, yvr = -1.5, yp - 1.5
    box(top, "Metal3", spines["PZP"][0], ybot, spines["PZP"][1], yp + 3 * P + 11.5)
    box(top, "Metal3", spines["PZN"][0], ybot, spines["PZN"][1], yp + 3 * P + 11.5)
    box(top, "Metal3", spines["S"][0], ybot, spines["S"][1], 2 * P - 1.0)                # VSS
    box(top, "Metal3", spines["S"][0], yvr, spines["S"][1], yp + 3 * P + 11.5)           # VRECT
    for r in rows:
        for net in ("PZP", "PZN"):
            r.tap(top, net, *spines[net])
        r.tap(top, "VSS" if r.net["s"] == "VSS" else "VRECT", *spines["S"])
    sx1, sx2 = spines["S"]
    for k in range(3):                       # p-tie rails to VSS
        via12(top, sx1, k * P - 1.5, sx2, k * P - 1.0)
    for k in range(5):                       # n-tie rails to VRECT
        via12(top, sx1, yp + k * P - 1.5, sx2, yp + k * P - 1.0)
    # ports: text on Metal2 in the top cell
    label(top, "VSS", WP / 2, 7.5)
    label(top, "PZP", WP / 2, 2.5)
    label(top, "PZN", WP / 2, P + 2.5)
    label(top, "VRECT", WP / 2, yp + 7.5)
    return top


def spine(top, net, x1, x2, y1, y2, rows):
    """A Metal3 spine of net over x1..x2, y1..y2, joined to every row that it crosses."""
    box(top, "Metal3", x1, y1, x2, y2)
    for r in rows:
        if r.x0 < x2 and x1 < r.x0 + r.width:
            r.tap(top, net, x1, x2, y1, y2)


def gate_pad(top, r, x1, x2, net):
    """A Metal2 pad on a row's gate strap over x1..x2, labelled as a port."""
    via12(top, x1, r.y0 + r.G_M1[0], x2, r.y0 + r.G_M1[1], to3=False)
    label(top, net, (x1 + x2) / 2, r.y0 + (r.G_M1[0] + r.G_M1[1]) / 2)


def pstage():
    """Power stage (cells/pstage.spice). Bottom to top: a p-tie ladder on VSS with DML, the damper
    resistor RDM, LS1 and LS2L in its first row and DMU and LS2U in its second (each cascode above
    its switch); ZCS as two 500 um halves in an n-tie ladder on VSTOR in its own NWell; a p-tie
    rail; HS as two 600 um halves in an n-tie ladder on VRECT in its own NWell; a p-tie ring round
    the whole. Metal3 spines join the rows; the gates driven from drv end on labelled Metal2 pads."""
    top = ly.create_cell("pstage")
    P = 12.5
    DML = Row(top, "nmosHV", 40, 0.45, 4, 1.0, 0.0, "DMR", "DMB", "GDM")       # switched damper device
    LS1 = Row(top, "nmosHV", 180, 0.45, 18, 14.0, 0.0, "VSS", "LX1", "GLS1")  # free-wheel switch
    LS2L = Row(top, "nmosHV", 300, 0.45, 30, 34.0, 0.0, "VSS", "LS2M", "GLS2")  # charge switch, lower
    DMU = Row(top, "nmosHV", 40, 0.45, 4, 1.0, P, "DMB", "LX2", "VSTOR")      # damper cascode
    LS2U = Row(top, "nmosHV", 400, 0.45, 40, 26.0, P, "LS2M", "LX2", "VSTOR")  # charge switch, upper
    nrows = [DML, LS1, LS2L, DMU, LS2U]
    # damper resistor rppd 2u x 1.3u between DML's source (DMR, top contact) and LX1 (bottom)
    rx, ry = 6.5, 4.0
    rpc = ly.create_cell("rppd", "SG13_dev", {"w": "2u", "l": "1.3u"})
    top.insert(pya.DCellInstArray(rpc.cell_index(), pya.DTrans(pya.DVector(rx, ry))))
    box(top, "Metal2", DML.x0 - 0.2, ry + 1.38, rx + 2.0, DML.y0 + 9.5)       # DMR
    cuts(top, "Via1", rx + 0.1, ry + 1.43, rx + 1.9, ry + 1.73, 0.19, 0.5)
    box(top, "Metal2", rx, ry - 0.5, LS1.x0, ry + 0.5)                        # LX1 to LS1's drain bus
    cuts(top, "Via1", rx + 0.1, ry - 0.43, rx + 1.9, ry - 0.13, 0.19, 0.5)
    # same-row joins: LS1 and LS2L sources (VSS), DMU and LS2U drains (LX2) on Metal2; their
    # cascode gates (VSTOR) on Metal1
    box(top, "Metal2", LS1.x0 + LS1.width, 5.5, LS2L.x0, 9.5)
    box(top, "Metal2", DMU.x0 + DMU.width, P + 0.5, LS2U.x0, P + 4.5)
    box(top, "Metal1", DMU.gx[1], P + Row.G_M1[0], LS2U.gx[0], P + Row.G_M1[1])
    # ZCS: diode-connected, gate and well on VSTOR, 1000 um as two halves
    yz = 27.2
    zrows = [Row(top, "pmosHV", 500, 0.4, 50, 20.0, yz + k * P, "LX2", "VSTOR", "VSTOR") for k in range(2)]
    # HS: 1200 um as two halves, well on VRECT
    # n-tie rail, NWell 0.62, 1.0 gap, p-tie rail 0.5, 1.0 gap, NWell 0.62, n-tie rail
    yh = yz + 2 * P - 1.5 + 0.62 + 1.0 + 0.5 + 1.0 + 0.62 + 1.5
    hrows = [Row(top, "pmosHV", 600, 0.4, 60, 12.0, yh + k * P, "VRECT", "LX1", "GHS") for k in range(2)]
    rows = nrows + zrows + hrows
    # taps
    xo1, xo2 = -0.5, 63.12
    for k in range(3):
        rail(top, xo1, k * P - 1.5, xo2, k * P - 1.0)
    yrail = yz + 2 * P - 1.0 + 0.62 + 1.0
    rail(top, xo1, yrail, xo2, yrail + 0.5)                                     # between the wells
    ytop = yh + 2 * P - 1.0 + 0.62 + 1.0 + 0.5
    ring(top, xo1, -1.5, xo2, ytop)
    xi1, xi2 = 10.5, 61.0
    for y0 in (yz, yh):
        for k in range(3):
            rail(top, xi1, y0 + k * P - 1.5, xi2, y0 + k * P - 1.0, ptap=False)
        for x in (xi1, xi2 - 0.5):
            rail(top, x, y0 - 1.5, x + 0.5, y0 + 2 * P - 1.0, ptap=False)
        box(top, "NWell", xi1 - 0.62, y0 - 1.5 - 0.62, xi2 + 0.62, y0 + 2 * P - 1.0 + 0.62)
    # spines (Metal3): x range, y range; 4-6 um for the nets of the 3.5 mA peaks
    zt, ht = yz + 2 * P - 1.0, yh + 2 * P - 1.0
    spine(top, "DMB", 2.0, 3.6, 0.5, P + 9.5, rows)
    spine(top, "LX1", 16.0, 20.0, 0.5, ht, rows)
    spine(top, "VSS", 22.0, 26.0, -1.5, 2 * P - 1.0, rows)
    spine(top, "LX2", 28.0, 32.0, P + 0.5, zt, rows)
    spine(top, "VSTOR", 36.0, 42.0, P, zt, rows)
    spine(top, "VRECT", 44.0, 50.0, yh - 1.5, ht, rows)
    spine(top, "LS2M", 51.0, 55.0, 0.5, P + 9.5, rows)
    spine(top, "GHS", 56.0, 58.0, yh, ht, rows)
    for k in range(3):                       # p-tie rails to VSS
        via12(top, 22.0, k * P - 1.5, 26.0, k * P - 1.0)
    for k in range(3):                       # n-tie rails to VSTOR and VRECT
        via12(top, 36.0, yz + k * P - 1.5, 42.0, yz + k * P - 1.0)
        via12(top, 44.0, yh + k * P - 1.5, 50.0, yh + k * P - 1.0)
    # ports
    gate_pad(top, LS1, 26.5, 28.5, "GLS1")
    gate_pad(top, LS2L, 40.0, 43.0, "GLS2")
    gate_pad(top, DML, DML.gx[0], DML.gx[1], "GDM")
    label(top, "GHS", 57.0, yh + 10.4)
    label(top, "VSS", 20.0, 7.5)
    label(top, "LX1", 21.0, 2.5)
    label(top, "LX2", 45.0, P + 2.5)
    label(top, "VSTOR", 45.0, yz + 2.5)
    label(top, "VRECT", 40.0, yh + 7.5)
    return top


def write(cell):
    os.makedirs("build/gds", exist_ok=True)
    opt = pya.SaveLayoutOptions()
    opt.select_all_cells = False
    opt.add_cell(cell.cell_index())
    ly.write("build/gds/%s.gds" % cell.name, opt)
    b = cell.dbbox()
    print("%s: %.2f x %.2f um = %.0f um2" % (cell.name, b.width(), b.height(), b.width() * b.height()))


def picture(cell, path):
    """KLayout's own rendering with the kit's layer colours; cuts, markers and texts hidden."""
    view = pya.LayoutView()
    idx = view.create_layout(True)
    view.cellview(idx).layout().assign(ly)
    view.cellview(idx).cell_name = cell.name
    view.load_layer_props(os.environ["KLAYOUT_PATH"] + "/tech/sg13g2.lyp")
    shown = {(1, 0), (5, 0), (14, 0), (31, 0), (8, 0), (10, 0), (30, 0)}
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        lp.visible = (lp.source_layer, lp.source_datatype) in shown
        it.next()
    view.max_hier()
    view.zoom_fit()
    b = cell.dbbox()
    view.save_image(path, 480, int(480 * b.height() / b.width()))


png = globals().get("png")             # -rd png=FOLDER: a picture of each block there, {cell}.png
for cell in (rect(), pstage()):
    write(cell)
    if png:
        picture(cell, os.path.join(png, cell.name + ".png"))
