"""Core layout of coltrimamp."""
# Devices from the kit's Magic generators (layout/gen.tcl), sized from the schematic netlists by
# instance name on every run; placed and wired here. Writes build/layout/core.gds.
import os
import subprocess
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "layout")
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")

# GDS layers
M1, M2, M3, M4 = (68, 20), (69, 20), (70, 20), (71, 20)
V1, V2, V3 = (68, 44), (69, 44), (70, 44)
CAPM, NWELL, HVI = (89, 44), (64, 20), (75, 20)
LABEL = {M2: (69, 5), M3: (70, 5), M4: (71, 5)}
G = 0.005  # grid


def snap(v):
    return round(round(v / G) * G, 4)


# ---------------------------------------------------------------- schematic

def read_subckts(paths):
    """Instances of each .subckt: name -> (ports, [(inst, nets, model, params)])."""
    cells = {}
    for path in paths:
        lines = []
        for raw in open(os.path.join(ROOT, path)):
            raw = raw.split("$")[0].rstrip()
            if not raw or raw.lstrip().startswith("*"):
                continue
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:]
            else:
                lines.append(raw)
        cur = None
        for line in lines:
            words = line.split()
            if words[0].lower() == ".subckt":
                cur = cells[words[1]] = (words[2:], [])
            elif words[0].lower() == ".ends":
                cur = None
            elif cur is not None and words[0][0] in "xX":
                pos = [w for w in words[1:] if "=" not in w]
                params = dict(w.lower().split("=") for w in words[1:] if "=" in w)
                cur[1].append((words[0], pos[:-1], pos[-1], params))
    return cells


def flatten():
    """Devices of the core: inst -> (model, nets, W, L, m), nets named as in the core's ports."""
    cells = read_subckts(["cells/core.spice", "cells/ota.spice", "cells/capnet.spice",
                          "cells/trimdac.spice"])
    ports, insts = cells["core"]
    devices = {}
    for sub, nets, model, _ in insts:
        sports, sinsts = cells[model]
        net = dict(zip(sports, nets))
        for name, dnets, dmodel, p in sinsts:
            mapped = [net.get(n, f"{model}_{n}") for n in dnets]
            devices[name] = (dmodel, mapped, float(p.get("w", 0)), float(p.get("l", 0)),
                             int(float(p.get("m", 1))))
    return ports, devices


# ---------------------------------------------------------------- placement plan

# Capacitor array, rows top to bottom inside a ring of dummy units. A, B, C, D: Cin banks;
# F: Cf (centre); T: a slot of 3 x 3 trim units Ct, given by TRIM below.
CAPS = ["DCBBCD",
        "CDAADC",
        "TTFFTT",
        "CDAADC",
        "DCBBCD"]
BANK = {"A": "XCA", "B": "XCB", "C": "XCC", "D": "XCD", "F": "XCF"}
# trim slots, left to right in the T columns: bit k -> XCk_*, h the half step, - empty.
# Every group of a net touches the top row (wired up) or the bottom row (wired down).
TRIM = [["444", "444", "441"],
        ["333", "32-", "02-"],
        ["333", "-23", ["-", "2", "h"]],
        ["444", "444", "144"]]
TAB_W, TAB_L = 3.4, 1.2   # x's metal 4 over each Cin unit's stub: Cf's extra wiring at the AZ switch
SPACE = 1.6       # capm to capm: another net's metal 3 (0.2 um beyond its capm) 1.34 um off

# Transistor rows, top to bottom, from each instance's multiplier m: a row is blocks; a block is
# one device (its m copies as fingers) or an array of units abutted on one guard ring (PMOS) or
# spaced (NMOS: their hvntm keeps 0.7 um). A unit is an instance, or "dummy:NET" (all on NET).
def abba(a, na, b, nb):
    """na units of a and nb of b, interleaved a b b a ..."""
    out = []
    while na or nb:
        want = a if "abba"[len(out) % 4] == "a" else b
        if not (na if want == a else nb):
            want = b if want == a else a
        out.append(want)
        na, nb = na - (want == a), nb - (want == b)
    return out


def plan(m, pair_nf):
    """Rows, and which blocks are arrays (common-centroid units with dummies at the ends)."""
    # input pair: ABBA in one row (common centroid), pair_nf fingers a unit
    pair = (["dummy:ota_tail"] + abba("XMP1", m("XMP1") // pair_nf, "XMP2", m("XMP2") // pair_nf)
            + ["dummy:ota_tail"])
    # PMOS mirror units: tail, bias and cascode-bias units in one array
    tail = ["XMPT"] * m("XMPT")
    punits = (["dummy:vdda"] + tail[:len(tail) // 2] + ["XMPB"] * m("XMPB") + ["XMPB2"] * m("XMPB2")
              + tail[len(tail) // 2:] + ["dummy:vdda"])
    # NMOS mirror units: sinks ABBA over two rows (x centroids equal), bias units at the ends
    n1, n2 = m("XMN1"), m("XMN2")
    nunits_a = ["dummy:vss"] + ["XMB1"] * m("XMB1") + abba("XMN1", n1 // 2, "XMN2", n2 - n2 // 2) + ["dummy:vss"]
    nunits_b = ["dummy:vss"] + ["XMB3"] * m("XMB3") + abba("XMN2", n2 // 2, "XMN1", n1 - n1 // 2) + ["dummy:vss"]
    rows = [
        [pair],
        [punits, ["XMPM1"], ["XMPM2"], ["XMPR"]],
        [["XMPC1"], ["XMPC2"], ["XMPCB"], ["XMAZP"], ["XMDP"], ["XSBP"], ["XSCP"], ["XSDP"],
         ["XMNC1"], ["XMNC2"], ["XMNCB"], ["XMNR"], ["XMAZN"], ["XMDN"], ["XSBN"], ["XSBV"],
         ["XSCN"], ["XSCV"], ["XSDN"], ["XSDV"]],
        # the fold-node clamps, one a row beside its fold node's sinks
        [nunits_a] + [[d] for d in ["XHH", "XLH", "XH0", "XL0", "XH1", "XMK1"]],
        [nunits_b] + [[d] for d in ["XL1", "XH2", "XL2", "XH3", "XL3", "XH4", "XL4", "XMK2"]],
    ]
    return rows, [pair, punits, nunits_a, nunits_b], {id(pair), id(punits)}


GAP = 0.8          # between guard rings of separate devices
WELL_GAP = 2.0     # more where a row passes from PMOS (n-well) to NMOS
TRACK = 0.7        # track pitch in a channel
TRUNK = 0.8        # trunk pitch (metal 4)


# ---------------------------------------------------------------- drawing helpers

class Drawing:
    def __init__(self, top):
        self.top = top

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, half):
        self.rect(layer, x - half, y - half, x + half, y + half)

    def via(self, lower, x, y):
        """Via from metal `lower` (1, 2 or 3) up one level, with its pads."""
        if lower == 1:
            self.square(M1, x, y, 0.16); self.square(V1, x, y, 0.075); self.square(M2, x, y, 0.16)
        elif lower == 2:
            self.square(M2, x, y, 0.185); self.square(V2, x, y, 0.1); self.square(M3, x, y, 0.2)
        else:
            self.square(M3, x, y, 0.2); self.square(V3, x, y, 0.1); self.square(M4, x, y, 0.2)

    def label(self, layer, text, x, y):
        self.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0],
                                 texttype=LABEL[layer][1]))

    def place(self, cell, x, y):
        self.top.add(gdstk.Reference(cell, (snap(x), snap(y))))


def box(poly):
    (x0, y0), (x1, y1) = poly.bounding_box()
    return x0, y0, x1, y1


# ---------------------------------------------------------------- device cells

def mos_key(model, w, l, nf):
    kind = "nfet" if "nfet" in model else "pfet"
    return f"{kind}_w{w:g}_l{l:g}_nf{nf}".replace(".", "p"), kind


def generate(cells):
    """Run Magic's generators for every (name, device, w, l, nf); returns name -> gdstk cell."""
    os.makedirs(os.path.join(BUILD, "cells"), exist_ok=True)
    listing = os.path.join(BUILD, "cells", "list.txt")
    with open(listing, "w") as f:
        for name, dev, w, l, nf in cells:
            f.write(f"{name} {dev} {w} {l} {nf}\n")
    env = dict(os.environ, GEN_LIST=listing, GEN_DIR=os.path.join(BUILD, "cells"))
    rc = os.path.join(PDK, "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    log = os.path.join(BUILD, "cells", "magic.log")
    with open(log, "w") as out:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc,
                        os.path.join(ROOT, "layout", "gen.tcl")], env=env, stdout=out,
                       stderr=subprocess.STDOUT, check=True, stdin=subprocess.DEVNULL)
    found = {}
    for name, *_ in cells:
        lib = gdstk.read_gds(os.path.join(BUILD, "cells", f"{name}.gds"))
        dev = [c for c in lib.cells if c.name != name][0]
        dev.name = name
        found[name] = dev
    return found


class Mos:
    """Pins of a generated MOS cell, in its own coordinates."""

    def __init__(self, cell):
        self.cell = cell
        polys = cell.polygons
        diff = [box(p) for p in polys if (p.layer, p.datatype) == (65, 20)][0]
        m1 = sorted((box(p) for p in polys if (p.layer, p.datatype) == M1), key=lambda b: b[1])
        self.ring = m1[0]                                   # lower side of the guard ring
        self.sd = sorted((b for b in m1 if b[1] >= diff[1] - 0.01 and b[3] <= diff[3] + 0.01),
                         key=lambda b: b[0])
        gates = sorted((b for b in m1[1:] if b[3] < diff[1]), key=lambda b: b[0])
        self.gate = (min(b[0] for b in gates), min(b[1] for b in gates),
                     max(b[2] for b in gates), max(b[3] for b in gates))
        self.gate_x = (gates[0][0] + gates[0][2]) / 2   # first finger: clear of the drains
        self.bbox = [v for pt in cell.bounding_box() for v in pt]
        prb = [box(p) for p in polys if (p.layer, p.datatype) == (235, 4)][0]
        self.pitch = prb[2] - prb[0]


class Res:
    """Pins of a generated poly resistor, upright: r0 at the top head (up), r1 at the bottom head
    and the body on the guard ring's lower side (down), in the same places as a Mos's."""

    def __init__(self, cell):
        self.cell = cell
        polys = cell.polygons
        m1 = sorted((box(p) for p in polys if (p.layer, p.datatype) == M1), key=lambda b: b[1])
        self.ring = m1[0]
        heads = sorted(m1[1:], key=lambda b: b[1])
        self.heads = (heads[-1], heads[0])                  # r0 (top), r1 (bottom)
        self.bbox = [v for pt in cell.bounding_box() for v in pt]
        prb = [box(p) for p in polys if (p.layer, p.datatype) == (235, 4)][0]
        self.pitch = prb[2] - prb[0]


def mim_unit(lib, gen, name):
    """A MIM unit from the generator, with its bottom-plate contact on metal 4 left out: the
    bottom plate is reached on metal 3, so that metal 4 carries the top plate (x) alone.
    Origin at the capm centre."""
    capm = [box(p) for p in gen.polygons if (p.layer, p.datatype) == CAPM][0]
    cx, cy = (capm[0] + capm[2]) / 2, (capm[1] + capm[3]) / 2
    cell = gdstk.Cell(name)
    inside = lambda b: b[0] >= capm[0] and b[2] <= capm[2]
    for p in gen.polygons:
        key = (p.layer, p.datatype)
        if key in (CAPM,) or (key in (V3, M4) and inside(box(p))):
            cell.add(p.copy().translate(-cx, -cy))
    hw, hh = (capm[2] - capm[0]) / 2, (capm[3] - capm[1]) / 2
    cell.add(gdstk.rectangle((-hw - 0.2, -hh - 0.2), (hw + 0.2, hh + 0.2), layer=M3[0], datatype=M3[1]))
    lib.add(cell)
    return cell, hw


# ---------------------------------------------------------------- the core

def main():
    ports, dev = flatten()
    os.makedirs(BUILD, exist_ok=True)

    # device cells: one per size; m copies become fingers (nf = m), except the arrays' units
    pair_nf = 2 if dev["XMP1"][4] % 2 == 0 and dev["XMP2"][4] % 2 == 0 else 1
    unit_nf = {"XMP1": pair_nf, "XMP2": pair_nf}
    fingers = {"XSCP": 2, "XSDP": 2}   # 8 um switches as two fingers of 4 um: a lower row
    ROWS, array_blocks, ABUT = plan(lambda name: dev[name][4], pair_nf)
    arrays = {u for blk in array_blocks for u in blk}
    keyof, gen = {}, {}
    for name, (model, nets, w, l, m) in dev.items():
        if "cap_mim" in model:
            continue
        if "res_" in model:   # upright, one unit a size
            key = f"res_l{l:g}".replace(".", "p")
            keyof[name] = key
            gen[key] = (key, model, 0.35, l, 1)
            continue
        nf = unit_nf.get(name, 1) if name in arrays else m * fingers.get(name, 1)
        w = w / fingers.get(name, 1)
        key, kind = mos_key(model, w, l, nf)
        keyof[name] = key
        gen[key] = (key, f"sky130_fd_pr__{kind}_g5v0d10v5", w, l, nf)
    cu = next(d for d in dev.values() if d[0].endswith("cap_mim_m3_1") and d[2] > 4)
    ct = next(d for d in dev.values() if d[0].endswith("cap_mim_m3_1") and d[2] < 4)
    gen["cu_gen"] = ("cu_gen", "sky130_fd_pr__cap_mim_m3_1", cu[2], cu[3], 1)
    gen["ct_gen"] = ("ct_gen", "sky130_fd_pr__cap_mim_m3_1", ct[2], ct[3], 1)
    cells = generate(list(gen.values()))

    lib = gdstk.Library("coltrimamp", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("core")
    lib.add(top)
    d = Drawing(top)
    for key, cell in cells.items():
        if not key.endswith("_gen"):
            lib.add(cell)
    cu_cell, cu_h = mim_unit(lib, cells["cu_gen"], "cap_cu")
    ct_cell, ct_h = mim_unit(lib, cells["ct_gen"], "cap_ct")
    CT_PITCH = 2 * ct_h + SPACE
    CU_PITCH = max(2 * cu_h + SPACE, 2 * CT_PITCH + 2 * ct_h + SPACE)   # a Cu, or a 3 x 3 slot of Ct
    mos = {k: (Res if k.startswith("res_") else Mos)(c) for k, c in cells.items()
           if not k.endswith("_gen")}

    def nets_of(unit):
        """(drain, gate, source, body) of an instance or a dummy."""
        if unit.startswith("dummy:"):
            n = unit.split(":")[1]
            return n, n, n, n
        return tuple(dev[unit][1])

    def key_of(unit, block):
        if unit.startswith("dummy:"):
            ref = next(u for u in block if not u.startswith("dummy:"))
            return keyof[ref]
        return keyof[unit]

    # ---- transistor rows: cell positions and pins
    rows = []
    for blocks in ROWS:
        # a unit resized away from its array's size leaves the array for a place of its own
        split = []
        for blk in blocks:
            ref = key_of(blk[0], blk)
            alone = [[u] for u in blk if id(blk) in ABUT and key_of(u, blk) != ref]
            if alone:
                blk = [u for u in blk if key_of(u, blk) == ref]
                ABUT.add(id(blk))
            split += [blk] + alone
        blocks = split
        x, placed, kind = 0.5, [], None
        for blk in blocks:
            abut = id(blk) in ABUT
            this = key_of(blk[0], blk)[:4]
            if kind and this != kind:
                x += WELL_GAP
            kind = this
            for i, unit in enumerate(blk):
                k = key_of(unit, blk)
                c = mos[k]
                if i == 0 or not abut:
                    x += -c.bbox[0]
                else:
                    x += c.pitch
                placed.append((unit, k, x, abut and i > 0))
                if not abut or i == len(blk) - 1:
                    x += c.bbox[2] + GAP
        h_top = max(mos[k].bbox[3] for _, k, _, _ in placed)
        h_bot = min(mos[k].bbox[1] for _, k, _, _ in placed)
        rows.append((kind, placed, h_top, h_bot, x))

    # pins per row: up (source/drain, to the channel above), down (gate and body, below)
    pins_up, pins_down = [], []
    for kind, placed, *_ in rows:
        up, down = [], []
        for unit, k, x, shared in placed:
            c = mos[k]
            if isinstance(c, Res):
                r0, r1, bn = dev[unit][1]
                for n, h, side in ((r0, c.heads[0], up), (r1, c.heads[1], down)):
                    side.append((n, x + (h[0] + h[2]) / 2, (h[1] + h[3]) / 2))
                down.append((bn, x + c.ring[0] + 0.185, (c.ring[1] + c.ring[3]) / 2))
                continue
            dn, gn, sn, bn = nets_of(unit)
            for i, s in enumerate(c.sd):
                up.append((sn if i % 2 == 0 else dn, x + (s[0] + s[2]) / 2, (s[1] + s[3]) / 2))
            down.append((gn, x + c.gate_x, (c.gate[1] + c.gate[3]) / 2))
            if not shared:
                down.append((bn, x + c.ring[0] + 0.185, (c.ring[1] + c.ring[3]) / 2))
        pins_up.append(up)
        pins_down.append(down)

    def order(pins):
        seen = []
        for n, *_ in pins:
            if n not in seen:
                seen.append(n)
        return seen

    # ---- vertical plan, top down: capacitor array, then channels and rows
    ncol = len(CAPS[0])
    cap_lines = []   # per cap row: nets of its bottom plates, in the channel below it
    slots = iter(TRIM)
    counters = {}

    def take(prefix):
        counters[prefix] = counters.get(prefix, 0) + 1
        return f"{prefix}{counters[prefix]}"

    site = {}   # (row, col) -> ("cu", inst) | ("slot", grid of insts)
    for r, line in enumerate(CAPS):
        for c, ch in enumerate(line):
            if ch == "T":
                grid = next(slots)
                insts = []
                for tr in grid:
                    insts.append([{"-": None, "h": "XCH"}[t] if t in ("-", "h")
                                  else take(f"XC{t}_") for t in tr])
                site[r, c] = ("slot", insts)
            else:
                site[r, c] = ("cu", take(BANK[ch]))
    # slots: groups of a net joined by bridges; each leaves by a top unit (up) or a bottom one
    exits = {}   # (row, col) -> [(net, i, j, "up"|"down")]
    for (r, c), (kind, v) in site.items():
        if kind != "slot":
            continue
        net = {(i, j): dev[v[i][j]][1][1] if v[i][j] else None for i in range(3) for j in range(3)}
        seen, out = set(), []
        for a0 in sorted(net):
            if net[a0] is None or a0 in seen:
                continue
            grp, todo = set(), [a0]
            while todo:
                a = todo.pop()
                if a in grp:
                    continue
                grp.add(a)
                for b in ((a[0] + 1, a[1]), (a[0] - 1, a[1]), (a[0], a[1] + 1), (a[0], a[1] - 1)):
                    if net.get(b) == net[a]:
                        todo.append(b)
            seen |= grp
            low = sorted(a for a in grp if a[0] == 2)
            high = sorted((a for a in grp if a[0] == 0), key=lambda a: a[1] == 1)  # off the Cu stubs
            if low:
                out.append((net[a0], *low[0], "down"))
            elif high:
                out.append((net[a0], *high[0], "up"))
            else:
                raise SystemExit(f"trim slot ({r}, {c}): a group of {net[a0]} reaches no edge row")
        exits[r, c] = out
    for r in range(len(CAPS)):
        nets = []
        for c in range(ncol):
            kind, v = site[r, c]
            if kind == "cu":
                nets.append(dev[v][1][1])
            else:
                nets += [e[0] for e in exits[r, c] if e[3] == "down"]
        if r + 1 < len(CAPS):   # the next row's groups that leave upwards, lowest in the channel
            nets += [e[0] for c in range(ncol) if site[r + 1, c][0] == "slot"
                     for e in exits[r + 1, c] if e[3] == "up"]
        cap_lines.append(list(dict.fromkeys(nets)))

    # trunks: nets on more than one track; cap bottom-plate nets first (leftmost)
    tracks = {}  # net -> list of (layer, y, x0, x1)
    cap_nets = list(dict.fromkeys(n for line in cap_lines for n in line))
    trunk_x = {n: snap(0.6 + TRUNK * i) for i, n in enumerate(cap_nets)}
    x_arr = snap(trunk_x[cap_nets[-1]] + 2.0 + cu_h)  # left dummies' capm 1.34 um off the trunks' pads
    col_x = [x_arr + CU_PITCH * (c + 1) for c in range(ncol)]
    x_spine = snap(col_x[-1] + CU_PITCH / 2)

    # rows of the array: capm centres going down, a channel of lines under each row; another
    # net's metal 3 (a stub's pad) keeps 1.34 um from a capm
    dummy_y = [0.0]
    row_y, line_y = [], []
    y_cursor = -cu_h - 2.0                      # capm top of the first row
    for r in range(len(CAPS)):
        has_slot = any(site[r, c][0] == "slot" for c in range(ncol))
        half_capm = max(cu_h, CT_PITCH + ct_h) if has_slot else cu_h
        yc = y_cursor - half_capm
        row_y.append(yc)
        ys = [yc - half_capm - 1.6 - TRACK * i for i in range(len(cap_lines[r]))]
        line_y.append(ys)
        y_cursor = ys[-1] - 1.6
    dummy_y.append(y_cursor - cu_h)
    y_array_bottom = dummy_y[-1] - cu_h - 0.2 - 1.0   # below the bottom dummies' tabs

    # ---- draw the array
    def dummy_short(x, yc, h, direction):
        """Top plate to bottom plate of a dummy unit, through a tab outside its capm."""
        dx, dy = direction
        e = h + 0.2
        if dx:
            d.rect(M3, x + dx * e, yc - 0.5, x + dx * (h + 1.2), yc + 0.5)
            vx = x + dx * (h + 0.7)
            d.square(V3, vx, yc, 0.1)
            d.rect(M4, x + dx * (h - 0.3), yc - 0.5, vx + dx * 0.3, yc + 0.5)
        else:
            d.rect(M3, x - 0.5, yc + dy * e, x + 0.5, yc + dy * (h + 1.2))
            vy = yc + dy * (h + 0.7)
            d.square(V3, x, vy, 0.1)
            d.rect(M4, x - 0.5, yc + dy * (h - 0.3), x + 0.5, vy + dy * 0.3)

    all_cols = [x_arr] + col_x + [col_x[-1] + CU_PITCH]
    for x in all_cols:                                   # dummy ring, plates shorted outwards
        for yy, dy in ((dummy_y[0], 1), (dummy_y[1], -1)):
            d.place(cu_cell, x, yy)
            dummy_short(x, yy, cu_h, (0, dy))
    for yc in row_y:
        for x, dx in ((all_cols[0], -1), (all_cols[-1], 1)):
            d.place(cu_cell, x, yc)
            dummy_short(x, yc, cu_h, (dx, 0))
    for x0, x1 in zip(all_cols, all_cols[1:]):          # the ring's bottom plates joined
        for yy in dummy_y:
            d.rect(M3, x0 + cu_h, yy - 0.5, x1 - cu_h, yy + 0.5)
    ring_y = [dummy_y[0]] + row_y + [dummy_y[1]]
    for y0, y1 in zip(ring_y, ring_y[1:]):
        for x in (all_cols[0], all_cols[-1]):
            d.rect(M3, x - 0.5, y1 + cu_h, x + 0.5, y0 - cu_h)

    stubs = []  # (channel, net, x, y from, direction): metal 3 to the net's line, via 2 there
    for r, yc in enumerate(row_y):
        # x strap over the row's top plates, to the spine
        d.rect(M4, col_x[0] - cu_h + 0.3, yc - 1.0, x_spine + 0.4, yc + 1.0)
        for c in range(ncol):
            kind, v = site[r, c]
            if kind == "cu" and dev[v][1][1] != "out":   # a Cin unit: its share of Cf's wiring to x
                xm, e = col_x[c], yc - cu_h - TAB_L
                d.rect(M3, xm - TAB_W / 2 + 0.2, yc - cu_h, xm + TAB_W / 2 - 0.2, e)
                d.rect(M4, xm - TAB_W / 2, yc - cu_h + 0.3, xm + TAB_W / 2, e - 0.2)
            xc = col_x[c]
            if kind == "cu":
                d.place(cu_cell, xc, yc)
                stubs.append((r, dev[v][1][1], xc, yc - cu_h, -1))
                continue
            pos = lambda i, j: (xc + CT_PITCH * (j - 1), yc + CT_PITCH * (1 - i))
            for i in range(3):
                for j in range(3):
                    if v[i][j]:
                        d.place(ct_cell, *pos(i, j))
            # top plates on x: each column joined through the middle row (under the strap)
            for j in range(3):
                on_x = [i for i in range(3) if v[i][j]] + [1]
                x = pos(0, j)[0]
                d.rect(M4, x - 0.5, pos(max(on_x), j)[1], x + 0.5, pos(min(on_x), j)[1])
            # bottom plates: bridges between neighbours on the same net
            net = {(i, j): dev[v[i][j]][1][1] if v[i][j] else None for i in range(3) for j in range(3)}
            for (i, j), n in net.items():
                if n is None:
                    continue
                x, yy = pos(i, j)
                if j < 2 and net[i, j + 1] == n:
                    d.rect(M3, x + ct_h, yy - 0.5, x + CT_PITCH - ct_h, yy + 0.5)
                if i < 2 and net[i + 1, j] == n:
                    d.rect(M3, x - 0.5, yy - CT_PITCH + ct_h, x + 0.5, yy - ct_h)
            for n, i, j, way in exits[r, c]:
                x, yy = pos(i, j)
                if way == "down":
                    stubs.append((r, n, x, yy - ct_h, -1))
                else:
                    stubs.append((r - 1, n, x, yy + ct_h, 1))

    # stubs to the lines of their channels; the lines on metal 2
    for ch, n, x, yfrom, way in stubs:
        ly = line_y[ch][cap_lines[ch].index(n)]
        d.rect(M3, x - 0.25, yfrom, x + 0.25, ly - way * 0.2)
        d.via(2, x, ly)
    for ch in range(len(CAPS)):
        for n, ly in zip(cap_lines[ch], line_y[ch]):
            xs = [s[2] for s in stubs if s[0] == ch and s[1] == n]
            tracks.setdefault(n, []).append((M2, ly, min(xs), max(xs)))

    # ---- transistor channels and rows, going down from the array. A channel holds the gate and
    # body tracks of the row above it and the source/drain tracks of the row below; x gets a vss
    # track on either side (the shield from out, col and the rest).
    def shielded(keys):
        out = []
        for k in keys:
            out += [("~vss", k[1]), k, ("~vss", k[1])] if k[0] == "x" else [k]
        return out

    def lay_tracks(keys, groups, y_first):
        """Tracks from y_first down, one a key (net, side); stubs to them from each
        (pins, row centre, side) of groups: the row above is side "u", the row below "l", and
        the one net of both rows "b"."""
        ys = {k: y_first - TRACK * i for i, k in enumerate(keys)}
        pins, vias, spans = {}, {}, []
        for row_pins, yrow, side in groups:
            for n, x, py in row_pins:
                key = (n, "b") if (n, "b") in ys else (n, side)
                ty = ys[key]
                d.via(1, x, yrow + py)
                d.rect(M2, x - 0.16, yrow + py, x + 0.16, ty)
                lo, hi = sorted((yrow + py, ty))
                for m, sx, slo, shi in spans:   # no stub may touch another net's
                    if m != n and abs(sx - x) < 0.5 and lo < shi + 0.2 and slo < hi + 0.2:
                        raise SystemExit(f"stubs of {m} and {n} meet at x = {x:.2f}")
                spans.append((n, x, lo, hi))
                close = [v for v in vias.get(key, []) if abs(v - x) < 0.6]
                if close:   # a stub from the other side on the same spot: one pad, one via
                    d.rect(M2, min(x, close[0]) - 0.185, ty - 0.185, max(x, close[0]) + 0.185, ty + 0.185)
                if not close or abs(close[0] - x) >= 0.45:
                    d.via(2, x, ty)
                    vias.setdefault(key, []).append(x)
                pins.setdefault(key, []).append(x)
        for i, (n, side) in enumerate(keys):
            xs = pins[("x", side)] if n == "~vss" else pins[n, side]
            tracks.setdefault(n.strip("~"), []).append((M3, y_first - TRACK * i, min(xs), max(xs)))

    def channel(above, below):
        """Tracks of a channel, top down: the row above's nets, one net of both rows, the row
        below's; so that no stub from above crosses one from below."""
        up, low = order(above), order(below)
        # x's track nearest the row below: the AZ switch's x stub stays short beside its out stub
        low = [n for n in low if n != "x"] + [n for n in low if n == "x"]
        both = [n for n in up if n in low][:1]
        return shielded([(n, "u") for n in up if n not in both] + [(n, "b") for n in both]
                        + [(n, "l") for n in low if n not in both])

    y = y_array_bottom - 1.4
    # the dummy ring's vss: a track at the top of the first channel
    d.rect(M3, all_cols[0] - 0.25, dummy_y[1] - cu_h, all_cols[0] + 0.25, y - 0.2)
    tracks.setdefault("vss", []).append((M3, y, all_cols[0], all_cols[0]))
    y -= TRACK
    row_pos = []
    for k, (kind, placed, h_top, h_bot, width) in enumerate(rows):
        above = pins_down[k - 1] if k else []
        keys = channel(above, pins_up[k])
        yrow = y - TRACK * (len(keys) - 1) - 0.6 - h_top
        row_pos.append(yrow)
        lay_tracks(keys, ([(above, row_pos[k - 1], "u")] if k else []) + [(pins_up[k], yrow, "l")], y)
        y = yrow + h_bot - 0.6
    # the last row's gates and bodies: a channel below it
    last = len(rows) - 1
    lay_tracks(channel(pins_down[last], []), [(pins_down[last], row_pos[last], "u")], y - 0.4)

    # ---- place the transistors; wells and the high-voltage marker
    for (kind, placed, h_top, h_bot, width), yr in zip(rows, row_pos):
        for n, (unit, k, x, shared) in enumerate(placed):
            c = mos[k]
            d.place(c.cell, x, yr)
            if isinstance(c, Res):
                continue
            if shared:   # abutted units: their rings' metal 1 joined
                px = placed[n - 1][2]
                d.rect(M1, px + c.ring[0], yr + c.ring[1], x + c.ring[2], yr + c.ring[3])
            d.rect(M1, x + c.gate[0], yr + c.gate[1], x + c.gate[2], yr + c.gate[3])  # fingers' gates
        wells = [(x, k) for u, k, x, _ in placed if k.startswith("pfet") and nets_of(u)[3] == "vdda"]
        if wells:   # one n-well over the row's PMOS on vdda (the pair's stays its own, on tail)
            x0 = min(x + mos[k].bbox[0] for x, k in wells)
            x1 = max(x + mos[k].bbox[2] for x, k in wells)
            d.rect(NWELL, x0, yr + min(mos[k].bbox[1] for _, k in wells), x1,
                   yr + max(mos[k].bbox[3] for _, k in wells))
    xr0 = min(x + mos[k].bbox[0] for r in rows for _, k, x, _ in r[1])
    xr1 = max(x + mos[k].bbox[2] for r in rows for _, k, x, _ in r[1])
    d.rect(HVI, xr0, row_pos[-1] + rows[-1][3], xr1, row_pos[0] + rows[0][2])

    # ---- tracks, trunks and labels
    x_next = 0.6 + TRUNK * len(cap_nets)
    trunk_x["x"] = x_spine
    for n, ts in tracks.items():
        if len(ts) > 1 and n not in trunk_x:
            while abs(x_next - x_spine) < TRUNK:
                x_next += TRUNK
            trunk_x[n] = snap(x_next)
            x_next += TRUNK
    for n, ts in tracks.items():
        tx = trunk_x.get(n)
        for layer, ty, x0, x1 in ts:
            if tx is not None:
                x0, x1 = min(x0, tx), max(x1, tx)
            x1 = max(x1, x0 + 0.6)   # a lone pad: metal area
            d.rect(layer, x0 - 0.2, ty - 0.2, x1 + 0.2, ty + 0.2)
            if tx is not None:
                if layer == M2:
                    d.via(2, tx, ty)
                    d.square(M3, tx, ty, 0.25)      # metal 3 of the stack: 0.24 um2 at least
                d.via(3, tx, ty)
        if tx is not None:
            ys = [t[1] for t in ts]
            top_y = max(ys)
            if n == "x":
                top_y = row_y[0]
            d.rect(M4, tx - 0.2, min(ys) - 0.2, tx + 0.2, top_y + 0.2)
    # a label a port, on its last track; oo (the OTA's drains) and out (Cf, the AZ switch) are
    # two nets whose labels sit side by side at the left end of one channel
    for n in ports:
        layer, ty, x0, x1 = tracks[n][-1]
        d.label(layer, n, x0 if n not in trunk_x else min(x0, trunk_x[n]), ty)

    # ---- write
    out = os.path.join(BUILD, "core.gds")
    lib.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"core: {x1 - x0:.2f} um x {y1 - y0:.2f} um = {(x1 - x0) * (y1 - y0):.0f} um2 -> {out}")


if __name__ == "__main__":
    sys.exit(main())
