# ============================================================================
# logic_sheet.py      text schematics of the logic leaves
# ============================================================================
import sys

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


class Sheet:
    def __init__(self, cell, title):
        self.cell = cell
        self.lines = []
        self.pins = []
        self.devs = []
        self.title = title
        self.count = {"M": 0, "C": 0, "l": 0}
        self.section = None
        self.sections = []

    def sec(self, title):
        self.sections.append((title, []))

    def mos(self, kind, d, g, s, b, w, l=0.13, ng=1, why="", name=None):
        self.count["M"] += 1
        name = name or "M%d" % self.count["M"]
        self.sections[-1][1].append(("mos", kind, name, d, g, s, b, w, l, ng, why))

    def nmos(self, d, g, s, w, l=0.13, ng=1, why="", b="gnd"):
        self.mos("n", d, g, s, b, w, l, ng, why)

    def pmos(self, d, g, s, w, l=0.13, ng=1, why="", b="vin"):
        self.mos("p", d, g, s, b, w, l, ng, why)

    def cpara(self, a, b, c, why=""):
        self.count["C"] += 1
        self.sections[-1][1].append(("cap", "C%d" % self.count["C"], a, b, c, why))

    def cmim(self, a, b, w, l, why="", name=None):
        self.count["C"] += 1
        name = name or "C%d" % self.count["C"]
        self.sections[-1][1].append(("cmim", name, a, b, w, l, why))

    def note(self, text):
        self.sections[-1][1].append(("note", text))

    # gates
    def inv(self, a, y, wp, wn, why="", lp=0.13, ln=0.13):
        self.pmos(y, a, "vin", wp, lp, why=why)
        self.nmos(y, a, "gnd", wn, ln, why=why)

    def schmitt(self, a, y, wp, wn, why=""):
        # feedback devices lift the inner nodes, so the output snaps even on a slow input
        px, nx = self.net(), self.net()
        self.pmos(px, a, "vin", wp, why=why)
        self.pmos(y, a, px, wp, why=why)
        self.pmos(px, y, "gnd", wn, why="hysteresis feedback: minimum")
        self.nmos(nx, a, "gnd", wn, why=why)
        self.nmos(y, a, nx, wn, why=why)
        self.nmos(nx, y, "vin", wn, why="hysteresis feedback: minimum")
        # The inner nodes float while a slow input crosses. With less load the
        # snap took well under a nanosecond and stopped ngspice inside a time step.
        for net in (px, nx, y):
            self.cpara(net, "gnd", "10f", why="snap of about 1 ns")

    def nand2(self, a, b, y, wp, wn, why=""):
        x = self.net()
        self.pmos(y, a, "vin", wp, why=why)
        self.pmos(y, b, "vin", wp, why=why)
        self.nmos(y, a, x, wn, why=why)
        self.nmos(x, b, "gnd", wn, why=why)

    def nand3(self, a, b, c, y, wp, wn, why=""):
        x1, x2 = self.net(), self.net()
        self.pmos(y, a, "vin", wp, why=why)
        self.pmos(y, b, "vin", wp, why=why)
        self.pmos(y, c, "vin", wp, why=why)
        self.nmos(y, a, x1, wn, why=why)
        self.nmos(x1, b, x2, wn, why=why)
        self.nmos(x2, c, "gnd", wn, why=why)

    def nor2(self, a, b, y, wp, wn, why=""):
        x = self.net()
        self.pmos(x, b, "vin", wp, why=why)
        self.pmos(y, a, x, wp, why=why)
        self.nmos(y, a, "gnd", wn, why=why)
        self.nmos(y, b, "gnd", wn, why=why)

    def aoi21(self, a1, a2, b, y, wp, wn, why=""):
        # y = !(a1 & a2 | b)
        x, z = self.net(), self.net()
        self.pmos(x, a1, "vin", wp, why=why)
        self.pmos(x, a2, "vin", wp, why=why)
        self.pmos(y, b, x, wp, why=why)
        self.nmos(y, a1, z, wn, why=why)
        self.nmos(z, a2, "gnd", wn, why=why)
        self.nmos(y, b, "gnd", wn, why=why)

    netcount = 0

    def net(self):
        Sheet.netcount += 1
        return "x%d" % Sheet.netcount

    def wire_loads(self, ports, load="0.5f"):
        # every inner net gets a short route, because a node with junctions alone
        # snapped so fast in ngspice that the time step collapsed (design notes, 3.4)
        skip = {net for _, net in ports} | {"vin", "gnd"}
        nets = []
        for _, items in self.sections:
            for item in items:
                if item[0] == "cap":
                    skip.add(item[2])
                elif item[0] == "mos":
                    nets += [net for net in item[3:6] if net not in nets]
        inner = [net for net in nets if net not in skip]
        if inner:
            self.sec("estimated wire loads")
            for net in inner:
                self.cpara(net, "gnd", load, why="local route")

    def write(self, path, ports):
        self.wire_loads(ports)
        out = [HEADER.rstrip("\n")]
        y0 = -600
        rule = "=" * 60
        out.append("T {%s\n%s   %s\n%s} -400 %d 0 0 0.3 0.3 {}" % (rule, self.cell + ".sch", self.title, rule, y0 - 220))
        for i, (kind, net) in enumerate(ports):
            out.append("C {%s.sym} -400 %d 0 0 {name=p%d lab=%s}" % (kind, y0 + 20 * i, i + 1, net))
        col = 0
        ybase = y0
        colw = 420
        for title, items in self.sections:
            x = col * colw
            y = ybase
            out.append("T {%s\n%s} %d %d 0 0 0 0.25 0.25 {}" % (title, "-" * 30, x - 40, y - 75))
            for it in items:
                if it[0] == "mos":
                    _, kind, name, d, g, s, b, w, l, ng, why = it
                    sym = "sg13g2_pr/sg13_lv_%smos.sym" % kind
                    model = "sg13_lv_%smos" % kind
                    out.append("C {%s} %d %d 0 0 {name=%s l=%gu w=%gu ng=%d m=1 model=%s spiceprefix=X}"
                               % (sym, x, y, name, l, w, ng, model))
                    if kind == "n":
                        pins = [(d, 20, -30), (g, -20, 0), (s, 20, 30), (b, 20, 0)]
                    else:
                        pins = [(d, 20, 30), (g, -20, 0), (s, 20, -30), (b, 20, 0)]
                    for net, dx, dy in pins:
                        self.count["l"] += 1
                        flip = 1 if dx < 0 else 0
                        out.append("C {lab_pin.sym} %d %d 0 %d {name=l%d sig_type=std_logic lab=%s}"
                                   % (x + dx, y + dy, flip, self.count["l"], net))
                    if why:
                        out.append("T {%s} %d %d 0 0 0 0.15 0.15 {}" % (why, x + 90, y - 8))
                    y += 100
                elif it[0] in ("cap", "cmim"):
                    if it[0] == "cap":
                        _, name, a, b, c, why = it
                        symbol, body = "cap_cpara", "model=cparasitic C=%s" % c
                    else:
                        _, name, a, b, w, l, why = it
                        symbol, body = "cap_cmim", "model=cap_cmim w=%gu l=%gu m=1" % (w, l)
                    out.append("C {sg13g2_pr/%s.sym} %d %d 0 0 {name=%s %s spiceprefix=X}"
                               % (symbol, x, y, name, body))
                    for net, dy in ((a, -30), (b, 30)):
                        self.count["l"] += 1
                        out.append("C {lab_pin.sym} %d %d 0 0 {name=l%d sig_type=std_logic lab=%s}"
                                   % (x, y + dy, self.count["l"], net))
                    if why:
                        out.append("T {%s} %d %d 0 0 0 0.15 0.15 {}" % (why, x + 90, y - 8))
                    y += 100
                elif it[0] == "note":
                    out.append("T {%s} %d %d 0 0 0 0.18 0.18 {}" % (it[1], x - 40, y - 20))
                    y += 50
            col += 1
        open(path, "w").write("\n".join(out) + "\n")
