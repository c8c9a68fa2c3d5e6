# SRAM array layout
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

# device sizes, W and L in um, as in cells/*.spice
ACCESS = (0.5, 0.2)          # M13
PULL_DOWN = (0.3, 0.13)      # M11
PULL_UP = (0.15, 0.5)        # P11
INVERTER_UP = (0.15, 0.5)    # P12
INVERTER_DOWN = (0.2, 0.13)  # M12a and M12b in series
BYPASS = (1.0, 0.13)         # one finger per column
FOOTER = (1.0, 0.13)
PRECHARGE = (1.5, 0.13)

ROWS = 16
COLUMNS = 16

# pitch and floor plan, nm
CELL_WIDTH = 3300
CELL_HEIGHT = 3020
LEFT_END = 1200
TAP_WIDTH = CELL_WIDTH
RIGHT_END = 1400
TAP_AFTER = (0, 8, 16)   # a tap column before the columns listed
BITLINE_TRACK = (150, 350)
VDDA_STRAP_LEFT = (700, 900)     # in the left end
VDDA_STRAP_RIGHT = (1765, 1965)  # in the last tap column
RAIL_HALF = 140
NWELL_BOTTOM = 2060             # 310 nm over M13 (NW.d)
VL1_RAIL = (1100, 1300)
BYPASS_RAIL = (1800, 2000)

# layers
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2)}


def load_kit():
    # Load the kit's PCell library the way KLayout's autorun does.
    tech = Path(os.environ.get("KLAYOUT_PATH", Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"))
    sys.path.append(str(tech / "python"))
    sys.path.append(str(tech / "python/pycell4klayout-api/source/python"))
    import sg13g2_pycell_lib  # noqa: F401
    if db.Library.library_by_name("SG13_dev") is None:
        sys.exit(f"SG13_dev PCell library not found under {tech}")


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.Box(left, bottom, right, top))

    def place(self, device, x, y, rotation=0):
        self.cell.insert(db.CellInstArray(device.cell_index(), db.Trans(rotation, False, x, y)))

    def contact(self, x, y):
        self.box(CONT, x - 80, y - 80, x + 80, y + 80)

    def via1(self, x, y):
        self.box(VIA1, x - 95, y - 95, x + 95, y + 95)

    def via2(self, x, y):
        self.box(VIA2, x - 95, y - 95, x + 95, y + 95)

    def vl1_landing(self, x):
        # Stack up to the Metal4 VL1 rail, which keeps the rail off the Metal2 word line
        # and away from the VL1 rail of the mirrored row.
        self.via1(x, 510)
        self.box(METAL2, x - 360, 410, x + 360, 610)
        self.box(VIA2, x - 95, 415, x + 95, 605)
        self.box(METAL3, x - 360, 410, x + 360, 610)
        self.box(METAL3, x - 100, 410, x + 100, VL1_RAIL[1] + 45)
        self.box(VIA3, x - 95, VL1_RAIL[0] + 5, x + 95, VL1_RAIL[1] - 5)

    def bitline_stack(self):
        self.box(METAL1, 145, 1250, 355, 1700)
        self.via1(250, 1495)
        self.box(METAL2, 50, 1290, 450, 1650)
        self.via2(250, 1495)

    def bypass_stack(self, bottom):
        self.box(METAL1, 2270, bottom, 2780, 530)
        self.via1(2635, 425)
        for metal, via in ((METAL2, VIA2), (METAL3, VIA3), (METAL4, VIA4)):
            self.box(metal, 2275, 325, 2995, 525)
            self.box(via, 2540, 330, 2730, 520)
        self.box(METAL5, 2275, 325, 2995, 525)

    def node_b(self, drain_bottom, lead_top):
        self.box(POLY, 1050, 1830, 1180, 2315)
        self.box(POLY, 1130, 1760, 1430, 2060)
        self.contact(1280, 1910)
        self.box(METAL1, 1150, 1830, 3100, 1990)
        self.box(METAL1, 2940, drain_bottom, 3100, 1990)
        self.box(METAL1, 2410, 1830, 2570, lead_top)

    def node_a(self, gate_top, lead_right):
        # The contact sits under P12's gate between its source and drain leads, with Via1
        # stacked on it, because both leads leave no room for the two side by side.
        self.box(POLY, 2100, 1470, 2800, 2315)
        self.box(POLY, 1935, 2125, 2235, gate_top)
        self.contact(2085, 2275)
        self.box(METAL1, 1800, 2170, 2230, 2380)
        self.via1(2085, 2275)
        self.box(METAL2, 685, 2175, 2230, 2375)
        self.box(METAL1, 750, 1650, 910, 2440)
        self.box(METAL1, 725, 2130, 935, 2440)
        self.via1(830, 2275)
        self.box(METAL1, 530, 2440, lead_right, 2600)

    def pin(self, layer, name, left, bottom, right, top):
        self.box(PIN[layer], left, bottom, right, top)
        index = self.layout.layer(*PIN[layer])
        self.cell.shapes(index).insert(db.Text(name, db.Trans((left + right) // 2, (bottom + top) // 2)))
        self.box(layer, left, bottom, right, top)


def microns(value):
    return f"{value:g}u"


def make_devices(layout):
    def mos(kind, size):
        width, length = size
        # The kit's PCell drops the contacts of such a finger without a warning.
        if width < 0.3 and abs(width * 100 - round(width * 100)) > 1e-6:
            sys.exit(f"{kind} {width} um: a finger under 0.3 um must be a multiple of 10 nm")
        return layout.create_cell(kind, "SG13_dev", {"w": microns(width), "l": microns(length), "ng": 1})

    devices = {
        "access": mos("nmos", ACCESS),
        "pull_down": without_left_terminal(layout, mos("nmos", PULL_DOWN), "pull_down"),
        "inverter_down": mos("nmos", INVERTER_DOWN),
        "bypass": mos("nmos", BYPASS),
        "footer": mos("nmos", FOOTER),
        "pull_up": mos("pmos", PULL_UP),
        "inverter_up": mos("pmos", INVERTER_UP),
        "precharge": mos("pmos", PRECHARGE),
        "ptap": layout.create_cell("ptap1", "SG13_dev", {"w": "0.78u", "l": "0.78u"}),
        "ntap": layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": "1u"}),
    }
    check_devices(layout, devices)
    return devices


def without_left_terminal(layout, device, name):
    # Copy a finger without the contact and Metal1 of its left terminal. M11 is narrower
    # than M13, so its gate must stand 70 nm clear of M13's wider diffusion, which puts its
    # own contact on top of M13's. It shares M13's drain contact instead.
    cell = layout.create_cell(name)
    gate_left = device.bbox_per_layer(layout.layer(*POLY)).left
    dropped = {layout.layer(*CONT), layout.layer(*METAL1), layout.layer(*PIN[METAL1])}
    for index in layout.layer_indexes():
        shapes = device.begin_shapes_rec(index)
        while not shapes.at_end():
            shape, trans = shapes.shape(), shapes.trans()
            if index not in dropped or shape.bbox().transformed(trans).right > gate_left:
                cell.shapes(index).insert(shape, trans)
            shapes.next()
    return cell


def check_devices(layout, devices):
    # The placement below is fitted to these outlines, so stop when a size change moves them.
    expected = {
        "access": (0, 0, 880, 500),
        "pull_down": (0, 0, 810, 300),
        "inverter_down": (0, 0, 870, 300),
        "bypass": (0, 0, 810, 1000),
        "footer": (0, 0, 810, 1000),
        "pull_up": (0, 0, 1240, 300),
        "inverter_up": (0, 0, 1240, 300),
        "precharge": (0, 0, 810, 1500),
    }
    activ = layout.layer(*ACTIV)
    for name, outline in expected.items():
        box = devices[name].bbox_per_layer(activ)
        found = (box.left, box.bottom, box.right, box.top)
        if found != outline:
            sys.exit(f"{name}: active outline {found} differs from the fitted {outline}; redo the placement")


def draw_cell(layout, devices):
    cell = layout.create_cell("array_cell")
    draw = Drawing(layout, cell)

    # bypass finger, turned so that its gate joins the row's poly line
    draw.place(devices["bypass"], 1500, -150, rotation=1)
    draw.box(METAL1, 950, 405, 1450, 615)
    draw.vl1_landing(1095)

    # bypass line strapped to its Metal5 rail in every column
    # The rail runs well inside the row to keep it off the mirrored row's bypass rail.
    draw.box(POLY, 2250, 250, 2550, 560)
    draw.contact(2400, 410)
    draw.bypass_stack(320)
    draw.box(METAL5, 2535, 325, 2735, BYPASS_RAIL[1])

    # access M13 and pull-down M11 sharing node A
    draw.place(devices["access"], 100, 1250)
    draw.place(devices["pull_down"], 710, 1350)

    # word line contact under M13
    draw.box(POLY, 390, 730, 690, 1100)
    draw.contact(540, 880)
    draw.box(METAL1, 380, 775, 700, 1065)
    draw.via1(540, 920)

    # bitline stack on the M13 source
    draw.bitline_stack()

    # VL1 lead from M11 to the bypass drain
    draw.box(METAL1, 1290, 430, 1450, 1350)

    # inverter pull-down stack M12b and M12a
    draw.place(devices["inverter_down"], 1730, 1100)
    draw.place(devices["inverter_down"], 2300, 1100)
    draw.box(METAL1, 1800, 0, 1960, 1120)
    draw.box(METAL1, 2320, 1060, 2580, 1440)

    # pull-ups P11 and P12 sharing their vdda source
    draw.place(devices["pull_up"], 460, 2420)
    draw.place(devices["inverter_up"], 1400, 2420)
    draw.box(METAL1, 1470, 2700, 1630, CELL_HEIGHT)
    draw.box(PSD, 0, 2195, CELL_WIDTH + 20, CELL_HEIGHT)
    draw.box(NWELL, 0, NWELL_BOTTOM, CELL_WIDTH, CELL_HEIGHT + 200)

    # node B: gates of M11 and P11 by poly, drains of M12a and P12 by metal
    draw.node_b(1380, 2440)

    # node A: gates of M12a, M12b and P12 by poly, then Metal2 across to the drains
    draw.node_a(2315, 910)
    return cell


def draw_tap(layout, devices):
    # A tap column is one cell wide and carries a vss strap in the bitline track and a copy
    # of the cell's wiring tied to the rails, so that the bitlines beside it have the same
    # neighbours as every other bitline.
    cell = layout.create_cell("tap_column")
    draw = Drawing(layout, cell)

    # substrate tie, led down to vss
    draw.place(devices["ptap"], 610, 700)
    draw.box(METAL1, 860, 0, 1140, 800)

    # well tie on the vdda rail
    draw.place(devices["ntap"], 500, CELL_HEIGHT - 500)

    # vss strap landing and the bitline stack
    x = sum(BITLINE_TRACK) // 2
    draw.via1(x, 0)
    draw.box(METAL2, x - 250, -150, x + 250, 150)
    draw.via2(x, 0)
    draw.bitline_stack()

    # bypass landing, on vss
    draw.bypass_stack(0)

    # VL1 landing without its via to the rail, on vss through the substrate tie
    draw.box(METAL1, 950, 0, 1260, 615)
    draw.box(METAL1, 1140, 430, 1450, 1250)
    draw.via1(1095, 510)
    draw.box(METAL2, 735, 410, 1455, 610)
    draw.box(VIA2, 1000, 415, 1190, 605)
    draw.box(METAL3, 735, 410, 1455, 610)
    draw.box(METAL3, 995, 410, 1195, VL1_RAIL[1] + 45)

    # inverter pull-down stack, on vss and vdda
    draw.box(METAL1, 1800, 0, 1960, 1120)
    draw.box(METAL1, 2320, 1060, 2580, 1440)
    draw.box(METAL1, 2580, 1120, 2940, 1280)

    # node B, on vdda
    draw.node_b(1120, CELL_HEIGHT)

    # node A, on vdda through the well tie
    draw.node_a(2425, 1420)
    draw.box(METAL1, 1420, 2700, 1630, CELL_HEIGHT)
    return cell


def column_x(column):
    taps = sum(1 for start in TAP_AFTER if start <= column)
    return LEFT_END + taps * TAP_WIDTH + column * CELL_WIDTH


def tap_x(start):
    return LEFT_END + TAP_AFTER.index(start) * TAP_WIDTH + start * CELL_WIDTH


def draw_row(layout, devices, cell, tap):
    row = layout.create_cell("array_row")
    draw = Drawing(layout, row)
    right = tap_x(COLUMNS) + TAP_WIDTH
    width = right + RIGHT_END

    for column in range(COLUMNS):
        row.insert(db.CellInstArray(cell.cell_index(), db.Trans(column_x(column), 0)))
    for start in TAP_AFTER:
        row.insert(db.CellInstArray(tap.cell_index(), db.Trans(tap_x(start), 0)))

    # rails and the n-well strip
    draw.box(METAL1, 0, -RAIL_HALF, width, RAIL_HALF)
    draw.box(METAL1, 0, CELL_HEIGHT - RAIL_HALF, width, CELL_HEIGHT + RAIL_HALF)
    draw.box(METAL4, 0, VL1_RAIL[0], width, VL1_RAIL[1])
    draw.box(METAL5, 0, BYPASS_RAIL[0], right, BYPASS_RAIL[1])
    draw.box(METAL2, 0, 820, right, 1020)
    draw.box(NWELL, 0, NWELL_BOTTOM, width, CELL_HEIGHT + 200)

    # bypass poly line, contacted at the row start
    draw.box(POLY, 400, 190, right - 100, 320)
    draw.box(POLY, 410, 260, 710, 560)
    draw.contact(560, 410)
    draw.box(METAL1, 430, 330, 830, 560)

    # footer at the row end, its gate tied to its drain on VL1
    footer = right + 300
    draw.place(devices["footer"], footer, 400)
    draw.box(METAL1, footer + 70, 0, footer + 230, 400)
    draw.box(METAL1, footer + 555, 365, footer + 765, 655)
    draw.vl1_landing(footer + 660)
    draw.box(POLY, footer + 255, 1510, footer + 555, 1810)
    draw.contact(footer + 405, 1660)
    draw.box(METAL1, footer + 275, 1580, footer + 740, 1740)
    draw.box(METAL1, footer + 580, 1400, footer + 740, 1740)
    return row


def draw_precharge(layout, devices):
    cell = layout.create_cell("precharge")
    draw = Drawing(layout, cell)
    draw.place(devices["precharge"], 100, 320)
    draw.box(PSD, -80, 0, 1090, 400)

    # source to the vdda rail
    draw.box(METAL1, 680, 0, 840, 320)

    # drain to the bitline
    draw.box(METAL1, 145, 900, 355, 1400)
    draw.via1(250, 1095)
    draw.box(METAL2, 50, 900, 450, 1290)
    draw.via2(250, 1095)

    # gate to the pre_b rail
    draw.box(POLY, 355, 1930, 655, 2230)
    draw.contact(505, 2080)
    draw.box(METAL1, 375, 2000, 635, 2450)
    draw.via1(505, 2305)
    return cell


def draw_array(layout, devices):
    cell = draw_cell(layout, devices)
    tap = draw_tap(layout, devices)
    row = draw_row(layout, devices, cell, tap)
    precharge = draw_precharge(layout, devices)
    top = layout.create_cell("sram_array")
    draw = Drawing(layout, top)
    width = tap_x(COLUMNS) + TAP_WIDTH + RIGHT_END
    top_y = ROWS * CELL_HEIGHT

    # Mirror every even row, so that rows 2k and 2k+1 share only their vss rail and
    # each keeps its own VL1 rail.
    for index in range(ROWS):
        if index % 2:
            trans = db.Trans(0, False, 0, index * CELL_HEIGHT)
        else:
            trans = db.Trans(0, True, 0, (index + 1) * CELL_HEIGHT)
        top.insert(db.CellInstArray(row.cell_index(), trans))

    # precharge row over row 15
    for column in range(COLUMNS):
        top.insert(db.CellInstArray(precharge.cell_index(), db.Trans(column_x(column), top_y)))
    draw.box(NWELL, 0, top_y, width, top_y + 2130)
    draw.box(METAL2, 0, top_y + 2205, column_x(COLUMNS - 1) + 700, top_y + 2405)
    draw.pin(METAL2, "pre_b", 0, top_y + 2205, 400, top_y + 2405)

    # bitlines
    for column in range(COLUMNS):
        x = column_x(column)
        draw.box(METAL3, x + BITLINE_TRACK[0], 0, x + BITLINE_TRACK[1], top_y + 1300)
        draw.pin(METAL3, f"bl{column}", x + BITLINE_TRACK[0], 0, x + BITLINE_TRACK[1], 400)

    # vss straps in the bitline track of every tap column
    for start in TAP_AFTER:
        x = tap_x(start)
        draw.box(METAL3, x + BITLINE_TRACK[0], -300, x + BITLINE_TRACK[1], top_y + 300)
    x = tap_x(0)
    draw.pin(METAL3, "vss", x + BITLINE_TRACK[0], -300, x + BITLINE_TRACK[1], 100)

    # vdda straps at both ends, where a vss strap stands between them and the bitlines
    x = tap_x(COLUMNS)
    for left, right in (VDDA_STRAP_LEFT, (x + VDDA_STRAP_RIGHT[0], x + VDDA_STRAP_RIGHT[1])):
        draw.box(METAL3, left, -300, right, top_y + 300)
        middle = (left + right) // 2
        for index in range(0, ROWS + 1, 2):
            y = index * CELL_HEIGHT
            draw.via1(middle, y)
            draw.box(METAL2, middle - 250, y - 150, middle + 250, y + 150)
            draw.via2(middle, y)
    draw.pin(METAL3, "vdda", VDDA_STRAP_LEFT[0], -300, VDDA_STRAP_LEFT[1], 100)

    # row pins at the left end
    for index in range(ROWS):
        for layer, name, left, right, low, high in (
            (METAL2, f"wl{index}", 0, 400, 820, 1020),
            (METAL4, f"vl1_{index}", 0, 400, *VL1_RAIL),
            (METAL1, f"byp{index}", 430, 830, 330, 560),
        ):
            if index % 2 == 0:
                low, high = CELL_HEIGHT - high, CELL_HEIGHT - low
            base = index * CELL_HEIGHT
            draw.pin(layer, name, left, base + low, right, base + high)
    return top


def main():
    parser = argparse.ArgumentParser(description="Draw sram_array from the kit's PCells")
    parser.add_argument("--gds", default=str(ROOT / "build/gds/sram_array.gds"))
    parser.add_argument("--png", help="also write a picture of the whole array")
    args = parser.parse_args()

    load_kit()
    layout = db.Layout()
    layout.dbu = 0.001
    print("drawing sram_array")
    devices = make_devices(layout)
    top = draw_array(layout, devices)

    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    layout.write(args.gds)
    box = top.dbbox()
    print(f"wrote {args.gds}: {box.width():.2f} um x {box.height():.2f} um")
    print(f"cell pitch {CELL_WIDTH / 1000:.2f} um x {CELL_HEIGHT / 1000:.2f} um")

    if args.png:
        write_picture(args.gds, args.png)


def write_picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds)
    lyp = Path(os.environ.get("KLAYOUT_PATH", Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"))
    view.load_layer_props(str(lyp / "tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 800, 800)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
