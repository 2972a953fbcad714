#!/usr/bin/env python3
# ============================================================================
# shift_stage.py      writes xschem/shift_stage.sch
# ============================================================================
import sys
import os

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from logic_sheet import Sheet  # noqa: E402

TARGET = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "shift_stage.sch")

P = dict(capw=0.40, capl=1.0, c0w=0.45, c0l=0.65, c1w=0.43, c1l=1.3)
for arg in sys.argv[1:]:
    k, v = arg.split("=")
    P[k] = float(v)

s = Sheet("shift_stage", "one shift-register stage (written by xschem/generate/shift_stage.py)")

s.sec("local inverters")
s.inv("dir", "dirb", 0.5, 0.3, why="local dirb, 2 inputs of the mux")
s.inv("en", "enb", 0.5, 0.3, why="local enb, 2 tristate gates")

s.sec("clocked mux, n1 = !d while en")
s.pmos("pu1", "dirb", "vin", 1.2, why="3 in series: 2x the nmos")
s.pmos("pu1", "next", "vin", 1.2, why="3 in series: 2x the nmos")
s.pmos("pu2", "dir", "pu1", 1.2, why="3 in series: 2x the nmos")
s.pmos("pu2", "prev", "pu1", 1.2, why="3 in series: 2x the nmos")
s.pmos("n1", "enb", "pu2", 1.2, why="clock device, as the stack")
s.nmos("n1", "en", "pd1", 0.6, why="clock device, 3 in series")
s.nmos("pd1", "dir", "pd2", 0.6, why="3 in series: 2x minimum")
s.nmos("pd2", "prev", "gnd", 0.6, why="3 in series: 2x minimum")
s.nmos("pd1", "dirb", "pd3", 0.6, why="3 in series: 2x minimum")
s.nmos("pd3", "next", "gnd", 0.6, why="3 in series: 2x minimum")

s.sec("latch and clear")
s.pmos("kp1", "lat", "vin", 0.3, why="feedback: holds n1 only, minimum")
s.pmos("n1", "en", "kp1", 0.3, why="feedback: minimum")
s.nmos("n1", "enb", "kn1", 0.3, why="feedback: minimum")
s.nmos("kn1", "lat", "gnd", 0.3, why="feedback: minimum")
s.pmos("np1", "clr", "vin", 1.0, why="nor: 2 in series, drives pre-driver")
s.pmos("lat", "n1", "np1", 1.0, why="nor: 2 in series, drives pre-driver")
s.nmos("lat", "n1", "gnd", 0.5, why="nor: clears lat against nothing")
s.nmos("lat", "clr", "gnd", 0.5, why="nor: clears lat against nothing")

s.sec("pre-driver")
s.pmos("g", "lat", "vin", 3.0, why="g rise: 55 fF in 0.2 ns at ss")
s.nmos("g", "lat", "gnd", 1.5, why="g fall: 55 fF in 0.2 ns at ss")
s.cpara("g", "gnd", "10f", why="wire to the pass array")

s.sec("delay cell")
s.note("The delay sits on the q path only. Placed after the pre-driver,\nit let a neighbour capture a unit while it switched, and every\nrequest moved at least two units.")
s.pmos("a1", "lat", "vin", 0.5, why="fast rise of a1")
s.nmos("a1", "lat", "sa", 0.5, why="switch above the starved device")
s.nmos("sa", "vbn", "gnd", 1.0, 1.0, why="starved: 2 uA, mirrors the bias diode")
s.inv("a1", "a2", 0.5, 0.3, why="full-swing threshold for a1")
s.inv("a2", "a3", 0.5, 0.3, why="restores the polarity")
s.pmos("b1", "a3", "vin", 0.5, why="fast rise of b1")
s.nmos("b1", "a3", "sb", 0.5, why="switch above the starved device")
s.nmos("sb", "vbn", "gnd", 1.0, 1.0, why="starved: 2 uA, mirrors the bias diode")
s.inv("b1", "b2", 0.5, 0.3, why="full-swing threshold for b1")
s.inv("b2", "q", 1.0, 0.5, why="drives two neighbours and wire")
s.cpara("q", "gnd", "5f", why="wire to both neighbours")

s.sec("delay code")
for node in ("a1", "b1"):
    s.nmos("gnd", node, "gnd", P["capw"], P["capl"], why="base load: code 00 about 3.1 ns")
    s.nmos("%s_c0" % node, node, "%s_c0" % node, P["c0w"], P["c0l"], why="code bit d0: about +0.9 ns", b="gnd")
    s.nmos("%s_c0" % node, "d0", "gnd", 0.3, why="switch for d0 load")
    s.pmos("%s_c0" % node, "d0", "vin", 0.15, 0.5, why="parks the idle load at vin: no floating node")
    s.nmos("%s_c1" % node, node, "%s_c1" % node, P["c1w"], P["c1l"], why="code bit d1: about +1.8 ns", b="gnd")
    s.nmos("%s_c1" % node, "d1", "gnd", 0.3, why="switch for d1 load")
    s.pmos("%s_c1" % node, "d1", "vin", 0.15, 0.5, why="parks the idle load at vin: no floating node")

ports = [("iopin", "vin"), ("iopin", "gnd"), ("ipin", "prev"), ("ipin", "next"), ("ipin", "en"),
         ("ipin", "dir"), ("ipin", "clr"), ("ipin", "d1"), ("ipin", "d0"), ("ipin", "vbn"),
         ("opin", "q"), ("opin", "g")]
s.write(TARGET, ports)
