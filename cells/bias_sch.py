#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bias_sch.py    Types out cells/bias.sch from its size table
# ----------------------------------------------------------------------------
# Run from the repository root: python3 cells/bias_sch.py cells/bias.sch
import sys

SIZES = dict(
    mn1=dict(w="4u", l="1u", ng=2),
    mn2=dict(w="16u", l="1u", ng=8),
    mp1=dict(w="8u", l="2u", ng=2),
    mp2=dict(w="8u", l="2u", ng=2),
    r1=dict(w="1e-6", l="22.65e-6"),
    ms1=dict(w="0.15u", l="4u", ng=1),
    ms2=dict(w="2u", l="1u", ng=1),
    ms3=dict(w="10u", l="2u", ng=2),
    ms4=dict(w="0.5u", l="2u", ng=1),
    ms5=dict(w="4u", l="2u", ng=1),
)
for arg in sys.argv[2:]:
    key, value = arg.split("=", 1)
    dev, par = key.split(".")
    SIZES[dev][par] = value
out = sys.argv[1]

lines = ["v {xschem version=3.4.8RC file_version=1.3\n*------------------------------------------------------------\n* bias.sch    constant-gm bias with start-up\n*------------------------------------------------------------\n* Typed out by cells/bias_sch.py; edit the size table there.\n}", "G {}", "K {}", "V {}", "S {}", "E {}"]

def text(s, x, y, size=0.25, layer=None):
    attr = "{layer=%d}" % layer if layer is not None else "{}"
    lines.append("T {%s} %d %d 0 0 %.2f %.2f %s" % (s, x, y, size, size, attr))

label_count = [0]
def lab(x, y, net, right=False):
    label_count[0] += 1
    lines.append("C {lab_pin.sym} %d %d 0 %d {name=l%d sig_type=std_logic lab=%s}"
                 % (x, y, 1 if right else 0, label_count[0], net))

def mos(kind, name, x, y, d, g, s, b):
    p = SIZES[name]
    inst = name.upper()
    lines.append("C {sg13g2_pr/sg13_lv_%s.sym} %d %d 0 0 {name=%s\nl=%s\nw=%s\nng=%s\nm=1\nmodel=sg13_lv_%s\nspiceprefix=X\n}"
                 % (kind, x, y, inst, p["l"], p["w"], p["ng"], kind))
    if kind == "nmos":
        lab(x + 20, y - 30, d, True); lab(x + 20, y + 30, s, True)
    else:
        lab(x + 20, y + 30, d, True); lab(x + 20, y - 30, s, True)
    lab(x - 20, y, g)
    lab(x + 20, y, b, True)

def res(name, x, y, p_net, m_net, body):
    p = SIZES[name]
    lines.append("C {sg13g2_pr/rppd.sym} %d %d 0 0 {name=%s\nw=%s\nl=%s\nmodel=rppd\nbody=%s\nspiceprefix=X\nb=0\nm=1\n}"
                 % (x, y, name.upper(), p["w"], p["l"], body))
    lab(x, y - 30, p_net, True); lab(x, y + 30, m_net, True)

# ports
lines.append("C {opin.sym} 100 -520 0 0 {name=p1 lab=vbn}")
lines.append("C {iopin.sym} 100 -480 0 0 {name=p2 lab=vdd}")
lines.append("C {iopin.sym} 100 -440 0 0 {name=p3 lab=vss}")

# core
text("beta multiplier core", 60, -400, 0.4)
mos("pmos", "mp1", 100, -280, "vp", "vp", "vdd", "vdd")
text("l=2u for output resistance", 40, -350)
mos("pmos", "mp2", 350, -280, "vbn", "vp", "vdd", "vdd")
text("matches mp1", 290, -350)
mos("nmos", "mn2", 100, -120, "vp", "vbn", "nr", "vss")
text("K=4, 8 unit fingers", 40, -70)
mos("nmos", "mn1", 350, -120, "vbn", "vbn", "vss", "vss")
text("2 unit fingers, 7.5 uA each", 290, -70)
res("r1", 100, 10, "nr", "vss", "vss")
text("trimmed for 7.5 uA per finger at tt", 40, 60)

# start-up
text("start-up", 620, -400, 0.4)
mos("pmos", "ms1", 650, -280, "kick", "vss", "vdd", "vdd")
text("pull-up, about 1.5 uA", 590, -350)
mos("nmos", "ms4", 650, -120, "kick", "kick", "vss", "vss")
text("kick diode, unit for ms3 and ms5", 590, -70)
mos("nmos", "ms2", 900, -120, "kick", "vbn", "vss", "vss")
text("one unit finger, takes the", 840, -70)
text("pull-up current once vbn is up", 840, -50)
mos("nmos", "ms3", 1150, -120, "vp", "kick", "vss", "vss")
text("injector, 20x ms4", 1090, -70)
mos("nmos", "ms5", 1400, -120, "vbn", "kick", "vss", "vss")
text("hold-off sink, 8x ms4", 1340, -70)
text("ms5 holds vbn at zero while the core is off, because leakage alone starts the bare", 590, 10)
text("core within microseconds at most corners. It sinks 8x and ms3 injects 20x the kick current.", 590, 30)

open(out, "w").write("\n".join(lines) + "\n")
