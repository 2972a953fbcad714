#!/usr/bin/env python3
# ============================================================================
# controller.py      writes xschem/controller.sch
# ============================================================================
import sys
import os

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from logic_sheet import Sheet  # noqa: E402

TARGET = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "controller.sch")

P = dict(lockw=2.4, lockl=2.0, tmrl=28.0, tmrc=14.0)
for arg in sys.argv[1:]:
    k, v = arg.split("=")
    P[k] = float(v)

s = Sheet("controller", "direction, enable, lockout, clear (written by xschem/generate/controller.py)")

s.sec("input inverters")
s.inv("up", "upb", 0.5, 0.3, why="minimum logic")
s.inv("dn", "dnb", 0.5, 0.3, why="minimum logic")

s.sec("requests that can move a unit")
s.note("A dn request with unit 0 off, or an up request with unit 15\non, moves nothing, so it must neither raise en nor arm the lockout.")
s.inv("last", "lastb", 0.5, 0.3, why="minimum logic")
s.nor2("upb", "lastb", "upq", 0.5, 0.3, why="upq = up & unit 15 off")
s.nor2("dnb", "first", "dnq", 0.5, 0.3, why="dnq = dn & unit 0 on")

s.sec("supply detector")
s.pmos("sense", "sense", "vin", 2.0, 0.5, why="diode: sense = vin - |vtp|")
s.nmos("sense", "vin", "gnd", 0.15, 3.0, why="weak: sets the diode current")
s.nmos("low", "sense", "gnd", 2.0, 0.5, why="trip: 0.64 V tt, 0.91 V ss -40 C")
s.pmos("low", "gnd", "vin", 0.15, 4.0, why="weak load, keeps low asserted below trip")
s.schmitt("low", "vok", 0.5, 0.3, why="schmitt: the detector node moves with the ramp")

s.sec("servo state")
s.note("A servo holds its replica at VREF only while both halves of its\ninput pair conduct. One copy of each servo mirror, at its own\nsize because smaller copies drift from it over the corners, is\nmirrored twice and weighed against 15 % and 90 % of the tail.")
s.nmos("unit_sense", "unit_mirror", "gnd", 0.5, 8.0, why="copy of the unit servo mirror at its 0.5/8")
s.pmos("unit_sense", "unit_sense", "vin", 1.0, 2.0, why="diode: 2 um2, matched to its two repeats")
s.pmos("unit_fed", "unit_sense", "vin", 1.0, 2.0, why="repeat of the unit servo's left half: 1:1")
s.pmos("unit_most", "unit_sense", "vin", 1.0, 2.0, why="repeat of the unit servo's left half: 1:1")
s.nmos("low_sense", "low_mirror", "gnd", 1.0, 2.0, why="copy of the lower servo mirror at its 1/2")
s.pmos("low_sense", "low_sense", "vin", 1.0, 2.0, why="diode: 2 um2, matched to its two repeats")
s.pmos("low_fed", "low_sense", "vin", 1.0, 2.0, why="repeat of the lower servo's left half: 1:1")
s.pmos("low_most", "low_sense", "vin", 1.0, 2.0, why="repeat of the lower servo's left half: 1:1")

s.sec("tail fractions")
s.note("The 90 % source runs through a copy of the servo pair's\nreference half, on a follower of its own, so it loses headroom\nwith the servo tails. A starved tail, all of it in the left\nhalf, then still reads as short. On ref_shift itself the copy\nwould feed back into both servos.")
s.pmos("few", "vbp", "vin", 0.3, 8.0, why="15 % of the servo tail: W/L 0.0375 against its 1/4")
s.nmos("few", "few", "gnd", 1.0, 2.0, why="diode: 2 um2, matched to its two repeats")
s.nmos("unit_fed", "few", "gnd", 1.0, 2.0, why="15 % into the unit servo's node")
s.nmos("low_fed", "few", "gnd", 1.0, 2.0, why="15 % into the lower servo's node")
s.nmos("vin", "vref", "follower", 2.0, 2.0, why="copy of the window's 2/2 reference follower")
s.nmos("follower", "vbn", "gnd", 0.3, 2.0, why="0.3/2 against the 1/1 vbn diode: 0.3 uA")
s.pmos("source", "vbp", "vin", 0.9, 4.0, why="90 % of the servo tail: W/L 0.225 against its 1/4")
s.pmos("most", "follower", "source", 2.0, 2.0, why="copy of the servo pair's 2/2 reference half")
s.nmos("most", "most", "gnd", 1.0, 2.0, why="diode: 2 um2, matched to its two repeats")
s.nmos("unit_most", "most", "gnd", 1.0, 2.0, why="90 % into the unit servo's node")
s.nmos("low_most", "most", "gnd", 1.0, 2.0, why="90 % into the lower servo's node")

s.sec("thresholds valid")
s.note("Every gate is skewed toward not valid, so a detector node that\nhas not settled, or a supply too low for the logic, reads invalid.")
s.nand2("unit_fed", "low_fed", "hungry", 0.6, 0.3, why="skewed: high trip")
s.nor2("unit_most", "low_most", "headroom", 0.5, 0.6, why="skewed: low trip")
s.inv("hungry", "fed", 0.3, 0.5, why="skewed: low trip")
s.nand3("fed", "headroom", "vok", "validb", 0.5, 0.6, why="3 in series: 2x minimum")
s.inv("validb", "valid", 0.3, 0.5, why="skewed: valid low at power-up")

s.sec("release timer")
s.note("A low valid precharges the timer through the PMOS switch, so\nevery loss of valid starts the full timer again.")
s.pmos("timer", "valid", "vin", 0.5, why="precharge while not valid")
s.nmos("timer", "valid", "tsink", 0.5, why="starts the timer once valid")
s.nmos("tsink", "vbn", "gnd", 1.0, P["tmrl"], why="starved: about 2 uA / 28")
s.pmos("expiry", "timer", "vin", 0.5, why="fires at vin - timer = |vtp|")
s.nmos("expiry", "vin", "gnd", 0.15, 4.0, why="weak: holds expiry low")
s.schmitt("expiry", "expiryb", 0.5, 0.3, why="schmitt: expiry rises at the timer's pace")
s.inv("expiryb", "timed", 0.5, 0.3, why="minimum logic")

s.sec("first fall of up")
s.note("Both latches are held reset while the thresholds are not valid,\nso only a fall of up that follows valid releases the clear.")
s.nor2("validb", "armedb", "armed", 0.3, 1.0, why="skewed: armed low at power-up")
s.nor2("up", "armed", "armedb", 1.0, 0.3, why="skewed: armedb high at power-up")
s.nand2("armed", "upb", "fallb", 0.5, 0.5, why="minimum logic")
s.inv("fallb", "fall", 0.5, 0.3, why="minimum logic")
s.nor2("validb", "fellb", "fell", 0.3, 1.0, why="skewed: fell low at power-up")
s.nor2("fall", "fell", "fellb", 1.0, 0.3, why="skewed: fellb high at power-up")

s.sec("clear")
s.nor2("timed", "fell", "clrq", 1.0, 0.5, why="clrq = !(timed | fell)")
s.nor2("clrq", "validb", "clrn", 1.0, 0.3, why="clr = !(valid & (timed | fell))")
s.inv("clrn", "clr", 2.0, 1.0, why="16 stage inputs plus wire, 70 fF")
s.cpara("clr", "gnd", "20f", why="wire along the register")

s.sec("lockout timer")
s.pmos("hold", "enf", "vin", 0.5, why="fast rise of hold with en")
s.nmos("hold", "enf", "lsink", 0.5, why="switch above the starved device")
s.nmos("lsink", "vbn", "gnd", 1.0, 1.0, why="starved: 2 uA, mirrors the bias diode")
s.nmos("gnd", "hold", "gnd", P["lockw"], P["lockl"], why="gate load: 22 ns at 2 uA with the schmitt")
s.schmitt("hold", "holdb", 0.5, 0.3, why="schmitt: hold falls at 2 uA")
s.nor2("holdb", "enq", "lock", 0.5, 0.3, why="lock = hold & !en")
s.nand2("lock", "dirb", "upok", 0.5, 0.5, why="minimum logic")
s.nand2("lock", "dir", "dnok", 0.5, 0.5, why="minimum logic")

s.sec("direction latch")
s.nand3("upq", "dnb", "upok", "setb", 0.5, 0.6, why="3 in series: 2x minimum")
s.nand3("dnq", "upb", "dnok", "resetb", 0.5, 0.6, why="3 in series: 2x minimum")
s.nand2("setb", "dirqb", "dirq", 0.5, 0.5, why="minimum logic")
s.nand2("resetb", "dirq", "dirqb", 0.5, 0.5, why="minimum logic")
s.inv("dirq", "dirb", 0.6, 0.3, why="drives the output inverter")
s.inv("dirb", "dir", 2.0, 1.0, why="16 stage inputs plus wire, 80 fF")
s.cpara("dir", "gnd", "20f", why="wire along the register")

s.sec("enable")
s.nand3("upq", "dnb", "dir", "fwdb", 0.5, 0.6, why="reads dir at the output: settled")
s.nand3("dnq", "upb", "dirb", "bwdb", 0.5, 0.6, why="3 in series: 2x minimum")
s.nand2("fwdb", "bwdb", "go", 0.5, 0.5, why="minimum logic")
s.inv("go", "gob", 0.5, 0.3, why="minimum logic")
s.nor2("clr", "gob", "enq", 1.0, 0.3, why="en held low by clr")
s.inv("enq", "enf", 0.6, 0.3, why="drives the output inverter")
s.inv("enf", "en", 3.0, 1.5, why="16 stages x 4 fF plus wire, 85 fF")
s.cpara("en", "gnd", "20f", why="wire along the register")

s.sec("timer capacitor")
s.note("The timer cap is tied to vin to hold the timer node\nat vin while the supply ramps.")
s.cmim("vin", "timer", P["tmrc"], P["tmrc"], why="%gx%g um: 0.8 us with tsink" % (P["tmrc"], P["tmrc"]), name="CT")

ports = [("iopin", "vin"), ("iopin", "gnd"), ("ipin", "up"), ("ipin", "dn"), ("ipin", "vbn"), ("ipin", "vbp"),
         ("ipin", "vref"), ("ipin", "unit_mirror"), ("ipin", "low_mirror"),
         ("ipin", "first"), ("ipin", "last"), ("opin", "en"), ("opin", "dir"), ("opin", "clr")]
s.write(TARGET, ports)
