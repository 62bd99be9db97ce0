#!/usr/bin/env python3
"""Draws the zarvel leaf schematics for xschem.

Each cell is a function that places the kit's symbols, the ports, a text with the reason for
each size, and the estimated wire loads. The sheets in xschem/ are written by this script, so a
change of size or topology goes here and `make schematics` writes the sheets again.
"""
import os
import sys

OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "xschem")

HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

SYM = {
    "nmos": "sg13g2_pr/sg13_hv_nmos.sym",
    "pmos": "sg13g2_pr/sg13_hv_pmos.sym",
    "rppd": "sg13g2_pr/rppd.sym",
    "cmim": "sg13g2_pr/cap_cmim.sym",
    "cpara": "sg13g2_pr/cap_cpara.sym",
    "error_amp": "error_amp.sym",
}
PIN_SYM = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "io": "devices/iopin.sym"}


def fmt(v):
    return ("%g" % v) if isinstance(v, float) else str(v)


class Sheet:
    def __init__(self):
        self.wires = []
        self.insts = []
        self.devs = []
        self.pins = []
        self.texts = []
        self.nlab = 0

    def wire(self, x1, y1, x2, y2, net):
        self.wires.append("N %s %s %s %s {lab=%s}" % (fmt(x1), fmt(y1), fmt(x2), fmt(y2), net))

    def label(self, x, y, net, flip):
        self.nlab += 1
        self.insts.append("C {devices/lab_pin.sym} %s %s 0 %d {name=l%d sig_type=std_logic lab=%s}"
                          % (fmt(x), fmt(y), flip, self.nlab, net))

    def text(self, x, y, s, size=0.22, layer=None):
        extra = "layer=%d" % layer if layer is not None else ""
        self.texts.append("T {%s} %s %s 0 0 %s %s {%s}" % (s, fmt(x), fmt(y), size, size, extra))

    # stub going up from a top pin, label text to the right
    def up(self, x, y, net):
        self.wire(x, y, x, y - 20, net)
        self.label(x, y - 20, net, 1)

    def down(self, x, y, net):
        self.wire(x, y, x, y + 40, net)
        self.label(x, y + 40, net, 1)

    def left(self, x, y, net, length=40):
        self.wire(x, y, x - length, y, net)
        self.label(x - length, y, net, 0)

    def right(self, x, y, net, length=80):
        self.wire(x, y, x + length, y, net)
        self.label(x + length, y, net, 1)

    def mos(self, kind, name, x, y, d, g, s, b, w, l, ng, note):
        self.devs.append(
            "C {%s} %d %d 0 0 {name=%s\nw=%s\nl=%s\nng=%d\nm=1\nmodel=sg13_hv_%s\nspiceprefix=X\n}"
            % (SYM[kind], x, y, name, w, l, ng, kind))
        top, bottom = (d, s) if kind == "nmos" else (s, d)
        self.up(x + 20, y - 30, top)
        self.down(x + 20, y + 30, bottom)
        self.left(x - 20, y, g)
        self.right(x + 20, y, b)
        self.text(x - 70, y + 90, note)

    def res(self, name, x, y, p, m, w, l, note):
        self.devs.append(
            "C {%s} %d %d 0 0 {name=%s\nw=%s\nl=%s\nmodel=rppd\nbody=avss\nspiceprefix=X\nb=0\nm=1\n}"
            % (SYM["rppd"], x, y, name, w, l))
        self.up(x, y - 30, p)
        self.down(x, y + 30, m)
        self.text(x - 70, y + 90, note)

    def cmim(self, name, x, y, top, bottom, w, l, m, note):
        self.devs.append(
            "C {%s} %d %d 0 0 {name=%s\nmodel=cap_cmim\nw=%s\nl=%s\nm=%d\nspiceprefix=X\n}"
            % (SYM["cmim"], x, y, name, w, l, m))
        self.up(x, y - 30, top)
        self.down(x, y + 30, bottom)
        self.text(x - 70, y + 90, note)

    def cpara(self, name, x, y, net, c):
        self.devs.append(
            "C {%s} %d %d 0 0 {name=%s\nmodel=cparasitic\nC=%s\nspiceprefix=X\n}"
            % (SYM["cpara"], x, y, name, c))
        self.up(x, y - 30, net)
        self.down(x, y + 30, "avss")

    def error_amp(self, name, x, y, inp, inn, out, vbn, avdd, avss, note):
        self.devs.append("C {%s} %d %d 0 0 {name=%s\nspiceprefix=X\n}" % (SYM["error_amp"], x, y, name))
        self.left(x - 80, y - 20, inp)
        self.left(x - 80, y + 20, inn)
        self.right(x + 80, y, out, 40)
        self.wire(x - 30, y + 60, x - 30, y + 100, vbn)
        self.label(x - 30, y + 100, vbn, 0)
        self.up(x, y - 60, avdd)
        self.down(x, y + 60, avss)
        self.text(x - 90, y + 130, note)

    def ports(self, ports, x, y):
        for i, (net, kind) in enumerate(ports):
            self.pins.append("C {%s} %d %d 0 0 {name=p%d lab=%s}" % (PIN_SYM[kind], x, y + 40 * i, i + 1, net))

    def write(self, path):
        with open(path, "w") as f:
            f.write(HEADER)
            f.write("T {drawn by tools/draw_schematics.py, edit the script and not this sheet} -400 -900 0 0 0.3 0.3 {}\n")
            for t in self.texts:
                f.write(t + "\n")
            for n in self.wires:
                f.write(n + "\n")
            for c in self.pins:
                f.write(c + "\n")
            for c in self.devs:
                f.write(c + "\n")
            for c in self.insts:
                f.write(c + "\n")


def wire_loads(sh, loads, x, y, pitch=140):
    sh.text(x - 40, y - 130, "estimated wire load", 0.3, layer=8)
    for i, (net, c) in enumerate(loads):
        sh.cpara("CW%d" % (i + 1), x + pitch * i, y, net, c)


DX, DY = 360, 300

def gm():
    sh = Sheet()
    sh.ports([("inp", "in"), ("inn", "in"), ("outp", "out"), ("outn", "out"), ("x", "out"),
              ("vcmc", "in"), ("vtune", "in"), ("vbn", "in"), ("vbp", "in"), ("vbpc", "in"),
              ("avdd", "io"), ("avss", "io")], -400, -600)
    a, b = 0, DX
    sh.mos("pmos", "M9", a, -600, "p1", "vbp", "avdd", "avdd", "24u", "2u", 2,
           "load, 60 uA per side\nlarge overdrive keeps load noise low")
    sh.mos("pmos", "M10", b, -600, "p2", "vbp", "avdd", "avdd", "24u", "2u", 2, "matched to M9")
    sh.mos("pmos", "M11", a, -600 + DY, "outn", "vbpc", "p1", "avdd", "24u", "1u", 2,
           "load cascode, L 1u for\noutput resistance")
    sh.mos("pmos", "M12", b, -600 + DY, "outp", "vbpc", "p2", "avdd", "24u", "1u", 2, "matched to M11")
    sh.mos("nmos", "M1", a, -600 + 2 * DY, "outn", "inp", "s1", "avss", "72u", "1u", 6,
           "input pair, wide so 1/gm is a small\npart of the degeneration")
    sh.mos("nmos", "M2", b, -600 + 2 * DY, "outp", "inn", "s2", "avss", "72u", "1u", 6, "matched to M1")
    sh.mos("nmos", "M3", a, -600 + 3 * DY, "s1", "vtune", "x", "avss", "4u", "2u", 1,
           "triode degeneration, carries\nsignal current only")
    sh.mos("nmos", "M4", b, -600 + 3 * DY, "s2", "vtune", "x", "avss", "4u", "2u", 1, "matched to M3")
    sh.mos("nmos", "M5", a, -600 + 4 * DY, "s1", "vbn", "avss", "avss", "72u", "2u", 4,
           "tail half, 3/4 mirror")
    sh.mos("nmos", "M6", b, -600 + 4 * DY, "s2", "vbn", "avss", "avss", "72u", "2u", 4, "matched to M5")
    sh.mos("nmos", "M7", a, -600 + 5 * DY, "s1", "vcmc", "avss", "avss", "24u", "2u", 2,
           "common-mode control, 1/4\nof the tail half")
    sh.mos("nmos", "M8", b, -600 + 5 * DY, "s2", "vcmc", "avss", "avss", "24u", "2u", 2, "matched to M7")
    wire_loads(sh, [("x", "20f"), ("s1", "5f"), ("s2", "5f"),
                    ("p1", "5f"), ("p2", "5f"), ("outp", "10f"), ("outn", "10f")], -400, -600 + 6 * DY + 40)
    return sh


def level_shifter():
    sh = Sheet()
    sh.ports([("x", "in"), ("vcmc", "out"), ("vp", "in"), ("vbn", "in"), ("avdd", "io"), ("avss", "io")],
             -400, -300)
    sh.mos("pmos", "M2", 0, -300, "s", "vp", "avdd", "avdd", "8u", "2u", 1,
           "follower bias, current set by VP")
    sh.mos("pmos", "M1", 0, 0, "avss", "x", "s", "s", "8u", "2u", 1,
           "pMOS follower from x\nbulk on source, no body effect")
    sh.mos("nmos", "M3", DX, -300, "avdd", "s", "vcmc", "avss", "20u", "1u", 2,
           "nMOS follower back down\nwide so Vgs sits near Vth")
    sh.mos("nmos", "M4", DX, 0, "vcmc", "vbn", "avss", "avss", "16u", "2u", 1,
           "sink, 10 uA from VBN")
    wire_loads(sh, [("s", "5f"), ("vcmc", "15f")], -400, 340)
    return sh


def error_amp():
    sh = Sheet()
    sh.ports([("inp", "in"), ("inn", "in"), ("out", "out"), ("vbn", "in"), ("avdd", "io"), ("avss", "io")],
             -400, -300)
    sh.mos("pmos", "M3", 0, -300, "d1", "d1", "avdd", "avdd", "16u", "2u", 2,
           "mirror load, diode side\nwide for output swing")
    sh.mos("pmos", "M4", DX, -300, "out", "d1", "avdd", "avdd", "16u", "2u", 2, "matched to M3")
    sh.mos("nmos", "M1", 0, 0, "d1", "inp", "t", "avss", "2u", "8u", 1,
           "input pair, long and narrow\nso gm is low and the VP loop\ncrosses over well below the node loops")
    sh.mos("nmos", "M2", DX, 0, "out", "inn", "t", "avss", "2u", "8u", 1, "matched to M1")
    sh.mos("nmos", "M5", DX // 2, DY, "t", "vbn", "avss", "avss", "16u", "2u", 1,
           "tail, 10 uA\nsame size as the bias diode")
    wire_loads(sh, [("d1", "5f"), ("t", "5f"), ("out", "10f")], -400, 2 * DY + 40)
    return sh


def tuning_amp():
    sh = Sheet()
    sh.ports([("mp", "in"), ("mn", "in"), ("rp", "in"), ("rn", "in"), ("out", "out"), ("vbn", "in"),
              ("vcasn", "in"), ("avdd", "io"), ("avss", "io")], -400, -300)
    sh.mos("pmos", "M7", 0, -300, "dl", "dl", "avdd", "avdd", "64u", "8u", 4,
           "plain mirror, low Vdsat so VTUNE\nreaches 2.8 V at AVDD 3.0 V\nlong L for gain")
    sh.mos("pmos", "M8", 3 * DX, -300, "out", "dl", "avdd", "avdd", "64u", "8u", 4, "matched to M7")
    sh.mos("nmos", "M5", 0, 0, "dl", "vcasn", "d1", "avss", "2u", "1u", 1,
           "cascode on VCASN, lifts the\nloop gain near 50")
    sh.mos("nmos", "M6", 3 * DX, 0, "out", "vcasn", "d2", "avss", "2u", "1u", 1, "matched to M5")
    sh.mos("nmos", "M1", 0, DY, "d1", "mn", "t1", "avss", "2u", "2u", 1,
           "master pair, 5 uA tail\nW/L 1 keeps it linear at 0.2 V")
    sh.mos("nmos", "M2", DX, DY, "d2", "mp", "t1", "avss", "2u", "2u", 1, "matched to M1")
    sh.mos("nmos", "M3", 2 * DX, DY, "d1", "rp", "t2", "avss", "2u", "2u", 1,
           "reference pair, same size\nas the master pair")
    sh.mos("nmos", "M4", 3 * DX, DY, "d2", "rn", "t2", "avss", "2u", "2u", 1, "matched to M3")
    sh.mos("nmos", "M11", DX // 2, 2 * DY, "t1", "vbn", "avss", "avss", "8u", "2u", 1,
           "tail, half the bias diode, 5 uA")
    sh.mos("nmos", "M12", 5 * DX // 2, 2 * DY, "t2", "vbn", "avss", "avss", "8u", "2u", 1, "matched to M11")
    wire_loads(sh, [("dl", "5f"), ("t1", "5f"), ("t2", "5f"), ("out", "10f")], -400, 3 * DY + 40)
    return sh


def trim_string():
    sh = Sheet()
    sh.ports([("a", "io"), ("b", "io"), ("mid", "io"), ("trim0", "in"), ("trim1", "in"), ("trim2", "in"), ("trim3", "in"),
              ("trim4", "in"), ("avss", "io")], -400, -300)
    sh.res("R5", DX, -300, "a", "n5", "1u", "39.07u", "fixed segment, sets the\nlow end of the trim range")
    chain = [("R4", "S4", "n5", "n4", "trim4", "15.54u", "16"),
             ("R3", "S3", "n4", "n3", "trim3", "7.68u", "8"),
             ("R2", "S2", "n3", "n2", "trim2", "3.75u", "4"),
             ("R1", "S1", "n2", "n1", "trim1", "1.79u", "2"),
             ("R0", "S0", "n1", "b", "trim0", "0.81u", "1")]
    for i, (r, s, top, bottom, ctl, length, lsb) in enumerate(chain):
        y = -300 + DY * (i + 1)
        weight = "LSB segment" if lsb == "1" else "%s LSB segment" % lsb
        sh.res(r, DX, y, top, bottom, "1u", length, weight + ", length net of\ncontact and switch resistance")
        note = ("switch, 160u/0.45u keeps on-resistance\na small part of the LSB step"
                if s == "S0" else "same switch as S0")
        sh.mos("nmos", s, 0, y, top, ctl, bottom, "avss", "160u", "0.45u", 16, note)
    sh.res("K1", 3 * DX, -300, "a", "mid", "0.5u", "190u", "common-mode tap, 100 kohm\nlarge against the string")
    sh.res("K2", 3 * DX, 0, "mid", "b", "0.5u", "190u", "matched to K1")
    wire_loads(sh, [("n1", "5f"), ("n2", "5f"), ("n3", "5f"), ("n4", "5f"), ("n5", "5f"),
                    ("a", "10f"), ("b", "10f")], -400, -300 + 6 * DY + 40)
    return sh


def tune_ref():
    sh = Sheet()
    sh.ports([("vref", "in"), ("p", "out"), ("n", "out"), ("vbn", "in"), ("avdd", "io"), ("avss", "io")],
             -500, -300)
    sh.error_amp("A1", 0, -240, "vref", "ct", "g", "vbn", "avdd", "avss",
                 "holds the ladder middle at VREF")
    sh.mos("nmos", "M1", DX, -300, "avdd", "g", "p", "avss", "80u", "1u", 8,
           "follower, drives the ladder top\nwide so the error amp output\nstays in range at 3.0 V and 85 C")
    sh.res("R1", 2 * DX, -300, "p", "ct", "1u", "38.4u", "10 kohm, 0.1 V at 10 uA")
    sh.res("R2", 2 * DX, 0, "ct", "n", "1u", "38.4u", "10 kohm, p to n is 0.2 V")
    sh.mos("nmos", "M2", 2 * DX - 20, DY, "n", "vbn", "avss", "avss", "16u", "2u", 1,
           "sink, 10 uA from VBN")
    wire_loads(sh, [("g", "5f"), ("p", "10f"), ("ct", "10f"), ("n", "10f")], -500, 2 * DY + 40)
    return sh


def bias():
    sh = Sheet()
    sh.ports([("vbn", "io"), ("vbp", "out"), ("vbpc", "out"), ("vcasn", "out"), ("avdd", "io"),
              ("avss", "io")], -400, -300)
    sh.mos("pmos", "MB4", 0, -300, "pbp", "vbp", "avdd", "avdd", "4u", "2u", 1,
           "load replica, 1/5 of the gm load\nat 10 uA")
    sh.mos("pmos", "MB6", DX, -300, "vbpc", "vbpc", "avdd", "avdd", "1u", "4u", 1,
           "VBPC diode, narrow and long\nfor a large Vgs, keeps MB4\nin saturation")
    sh.mos("pmos", "MB7", 2 * DX, -300, "vcasn", "vbp", "avdd", "avdd", "4u", "2u", 1,
           "10 uA into the VCASN stack")
    sh.mos("pmos", "MB5", 0, 0, "vbp", "vbpc", "pbp", "avdd", "4u", "1u", 1,
           "wide-swing cascode, MB4 sees\nthe same VDS as the gm loads")
    sh.mos("nmos", "MB8", 2 * DX, 0, "vcasn", "vcasn", "nc1", "avss", "2u", "1u", 1,
           "VCASN stack, two diodes\nset the drain cascode bias")
    sh.mos("nmos", "MB2", 0, DY, "vbp", "vbn", "avss", "avss", "16u", "2u", 1, "sink for the vbp branch")
    sh.mos("nmos", "MB3", DX, DY, "vbpc", "vbn", "avss", "avss", "16u", "2u", 1, "sink for the vbpc branch")
    sh.mos("nmos", "MB9", 2 * DX, DY, "nc1", "nc1", "avss", "avss", "2u", "1u", 1, "matched to MB8")
    sh.mos("nmos", "MB1", 3 * DX, DY, "vbn", "vbn", "avss", "avss", "16u", "2u", 1,
           "IBIAS diode, reference\nfor every nMOS sink")
    wire_loads(sh, [("vbn", "20f"), ("vbp", "20f"), ("vbpc", "10f"), ("vcasn", "20f"), ("pbp", "5f"),
                    ("nc1", "5f")], -400, 2 * DY + 40)
    return sh


def caps(ports, parts, loads):
    sh = Sheet()
    sh.ports([(p, "io") for p in ports], -400, -300)
    for i, (name, top, bottom, w, m, note) in enumerate(parts):
        sh.cmim(name, 240 + 480 * i, -300, top, bottom, w, w, m, note)
    wire_loads(sh, [(n, "10f") for n in loads], -400, 200)
    return sh


def caps_biquad1():
    return caps(["ap", "an", "bp", "bn", "avss"],
                [("C1", "ap", "avss", "41.2u", 1, "A1 per side, 2.6 pF"),
                 ("C2", "an", "avss", "41.2u", 1, "matched to C1"),
                 ("C3", "bp", "avss", "53.9u", 2, "B1 per side, two units, 8.8 pF"),
                 ("C4", "bn", "avss", "53.9u", 2, "matched to C3")],
                ["ap", "an", "bp", "bn"])


def caps_biquad2():
    return caps(["ap", "an", "bp", "bn", "avss"],
                [("C1", "ap", "avss", "45.2u", 2, "A2 per side, two units, 6.1 pF"),
                 ("C2", "an", "avss", "45.2u", 2, "matched to C1"),
                 ("C3", "bp", "avss", "33.4u", 1, "B2 per side, 1.7 pF\nthe ADC adds 2 pF outside"),
                 ("C4", "bn", "avss", "33.4u", 1, "matched to C3")],
                ["ap", "an", "bp", "bn"])


def caps_loop():
    return caps(["r", "vp", "vtune", "mp", "mn", "avss", "avdd"],
                [("C1", "r", "avss", "60u", 1, "replica node, 5.4 pF"),
                 ("C2", "avdd", "vp", "58u", 1, "VP hold, 5 pF\nto AVDD so the pMOS Vgs\nrides supply steps"),
                 ("C3", "vtune", "avss", "40u", 1, "VTUNE loop cap, 2.4 pF"),
                 ("C4", "mp", "avss", "36.5u", 1, "master output, 2 pF"),
                 ("C5", "mn", "avss", "36.5u", 1, "matched to C4")],
                ["r", "vp", "vtune", "mp", "mn"])


ERROR_AMP_SYM = """v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=A1
spiceprefix=X"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -60 -60 60 0 {}
L 4 60 0 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 -30 45 -30 60 {}
L 4 0 -30 0 -60 {}
L 4 0 30 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=inn dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -32.5 57.5 -27.5 62.5 {name=vbn dir=in}
B 5 -2.5 -62.5 2.5 -57.5 {name=avdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=avss dir=inout}
T {+} -55 -32 0 0 0.25 0.25 {}
T {-} -55 8 0 0 0.25 0.25 {}
T {@symname} -45 -8 0 0 0.2 0.2 {}
T {@name} 10 -50 0 0 0.2 0.2 {}
T {inp} -78 -37 0 0 0.15 0.15 {layer=7}
T {inn} -78 23 0 0 0.15 0.15 {layer=7}
T {out} 64 -16 0 0 0.15 0.15 {layer=7}
T {vbn} -55 62 0 0 0.15 0.15 {layer=7}
T {avdd} 4 -58 0 0 0.15 0.15 {layer=7}
T {avss} 4 48 0 0 0.15 0.15 {layer=7}
"""


CELLS = [gm, level_shifter, error_amp, tuning_amp, trim_string, tune_ref, bias,
         caps_biquad1, caps_biquad2, caps_loop]

if __name__ == "__main__":
    os.makedirs(OUT, exist_ok=True)
    for cell in CELLS:
        cell().write(os.path.join(OUT, cell.__name__ + ".sch"))
    with open(os.path.join(OUT, "error_amp.sym"), "w") as f:
        f.write(ERROR_AMP_SYM)
