"""Writes divot_core.sch, divot_mirror.sch and divot_startup.sch from a parameter set."""
import json, sys, os
P = dict(
    # core resistors
    rh_w=0.5, rh_l=17.46, n_r1=7, n_r2=64, rp_w=0.5, rp_l=14.8, n_rp=2, n_rz=11,
    # amplifier
    nb_w=1.0, nb_l=4.0, tail_w=0.5, s2_units=8, in_w=8.0, in_l=2.0, ld_w=1.0, ld_l=8.0, cc_w=57.5, cc_l=57.5,
    # mirror
    mm_w=9.0, mm_l=9.0, mm_ng=3, amp_w=2.25, buf_w=3.0, ms_l=9.0,
    # start-up
    sc_w=3.0, sc_l=9.0, rs_w=0.5, rs_l=100.0, n_rs=37, pu_w=0.15, pu_l=9.0, pd_w=1.0, pd_l=1.0, cu_w=25.0, cu_l=25.0, n_qt=1, n_qs=4,
)
OUT = sys.argv[1] if len(sys.argv) > 1 else "."
if len(sys.argv) > 2:
    P.update(json.load(open(sys.argv[2])))

def fmt(v):
    return ("%.4f" % v).rstrip("0").rstrip(".")

class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.nlab = 0
    def port(self, name, x, y, k):
        self.lines.append(f"C {{iopin.sym}} {x} {y} 0 0 {{name=p{k} lab={name}}}")
    def lab(self, x, y, net):
        self.nlab += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.nlab} lab={net}}}")
    def text(self, s, x, y, size=0.2):
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")
    def mos(self, kind, name, x, y, d, g, s, b, w, l, ng=1):
        self.lines.append(f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 0 {{name={name} l={fmt(l)}u w={fmt(w)}u ng={ng} m=1 model=sg13_lv_{kind} spiceprefix=X}}")
        if kind == "nmos":
            self.lab(x + 20, y - 30, d); self.lab(x + 20, y + 30, s)
        else:
            self.lab(x + 20, y - 30, s); self.lab(x + 20, y + 30, d)
        self.lab(x - 20, y, g); self.lab(x + 20, y, b)
    def npn(self, name, x, y, c, b, e, sub="vss"):
        self.lines.append(f"C {{sg13g2_pr/npn13G2.sym}} {x} {y} 0 0 {{name={name} model=npn13G2 spiceprefix=X Nx=1}}")
        self.lab(x + 20, y - 30, c); self.lab(x - 20, y, b); self.lab(x + 20, y + 30, e); self.lab(x + 20, y, sub)
    def res(self, model, name, x, y, p, m, w, l):
        self.lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} w={fmt(w)}e-6 l={fmt(l)}e-6 model={model} body=vss spiceprefix=X b=0 m=1}}")
        self.lab(x, y - 30, p); self.lab(x, y + 30, m)
    def chain(self, model, prefix, x, y, top, bottom, n, w, l, dx=80, net=None):
        net = net or prefix.lower()
        nodes = [top] + [f"{net}_{i}" for i in range(1, n)] + [bottom]
        for i in range(n):
            self.res(model, f"{prefix}_{i + 1}", x + dx * i, y, nodes[i], nodes[i + 1], w, l)
    def cap(self, name, x, y, c0, c1, w, l):
        self.lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={fmt(w)}e-6 l={fmt(l)}e-6 m=1 spiceprefix=X}}")
        self.lab(x, y - 30, c0); self.lab(x, y + 30, c1)
    def save(self, path):
        open(path, "w").write("\n".join(self.lines) + "\n")

def rhigh_ohm(w, l):
    return 1.6e-4 / (w * 1e-6) + 1360 * l / (w - 0.04)

def rppd_ohm(w, l):
    return 70e-6 / (w * 1e-6) + 260 * l / (w + 0.006)

# divot_core
s = Sheet()
for k, n in enumerate(["vdd", "vss", "va", "vb", "vg", "nbias"]):
    s.port(n, -400, -400 + 50 * k, k + 1)
unit = rhigh_ohm(P["rh_w"], P["rh_l"])
s.text("Q1, eight unit npn13G2", 0, -480, 0.3)
for i in range(8):
    s.npn(f"Q1_{i + 1}", 60 + 120 * i, -400, "va", "va", "vss")
s.text("Each unit is its own instance so that the kit draws its own area error for it.", 0, -330)
s.text("Q2, sixty-four unit npn13G2", 0, -260, 0.3)
for i in range(64):
    s.npn(f"Q2_{i + 1}", 60 + 120 * (i % 16), -180 + 120 * (i // 16), "emitter2", "emitter2", "vss")
y = 400
s.text("R1, rhigh units with an rppd trim of the curvature", 0, y - 80, 0.3)
s.chain("rhigh", "R1H", 40, y, "vb", "r1_mid", P["n_r1"], P["rh_w"], P["rh_l"], net="r1")
s.chain("rppd", "R1P", 40 + 80 * P["n_r1"], y, "r1_mid", "emitter2", P["n_rp"], P["rp_w"], P["rp_l"], net="r1p")
r1 = P["n_r1"] * unit + P["n_rp"] * rppd_ohm(P["rp_w"], P["rp_l"])
s.text(f"rhigh unit {fmt(P['rh_w'])} x {fmt(P['rh_l'])} um, about {unit / 1e3:.1f} kOhm, shared by R1, R2A, R2B and Rz so that their ratios hold under the kit's resistor shift", 0, y + 50)
rp = P["n_rp"] * rppd_ohm(P["rp_w"], P["rp_l"])
s.text(f"R1 about {r1 / 1e3:.0f} kOhm with {100 * rp / r1:.0f}% rppd. The share was fitted on the temperature sweep of the whole core and sets the curvature.", 0, y + 75)
y = 600
s.text("R2A", 0, y - 80, 0.3)
s.chain("rhigh", "R2A", 40, y, "va", "vss", P["n_r2"], P["rh_w"], P["rh_l"], dx=60)
y = 760
s.text("R2B", 0, y - 80, 0.3)
s.chain("rhigh", "R2B", 40, y, "vb", "vss", P["n_r2"], P["rh_w"], P["rh_l"], dx=60)
s.text(f"R2 about {P['n_r2'] * unit / 1e6:.2f} MOhm, R2 over R1 sets the tilt", 0, y + 50)
# error amplifier
x0, y0 = 0, 1000
s.text("error amplifier bias", x0, y0 - 80, 0.3)
s.mos("nmos", "MN_BIAS", x0 + 60, y0, "nbias", "nbias", "vss", "vss", P["nb_w"], P["nb_l"])
s.mos("nmos", "MN_TAIL", x0 + 260, y0, "tail", "nbias", "vss", "vss", P["tail_w"], P["nb_l"])
s.mos("nmos", "MN_SINK", x0 + 460, y0, "vg", "nbias", "vss", "vss", 2 * P["nb_w"], P["nb_l"], ng=2)
s.text("long unit sinks, tail half and second stage twice the bias diode", x0, y0 + 60)
y0 = 1200
s.text("input pair and load", x0, y0 - 100, 0.3)
s.mos("pmos", "MP_LOADA", x0 + 60, y0, "stage1_a", "stage1_a", "vdd", "vdd", P["ld_w"], P["ld_l"])
s.mos("pmos", "MP_LOADB", x0 + 260, y0, "stage1", "stage1_a", "vdd", "vdd", P["ld_w"], P["ld_l"])
s.mos("nmos", "MN_INA", x0 + 60, y0 + 140, "stage1_a", "va", "tail", "vss", P["in_w"], P["in_l"])
s.mos("nmos", "MN_INB", x0 + 260, y0 + 140, "stage1", "vb", "tail", "vss", P["in_w"], P["in_l"])
s.text(f"pair {fmt(P['in_w'] * P['in_l'])} um2 each in weak inversion for about 1 mV offset", x0 + 320, y0 + 140)
s.text("vb drives the output side so that vg rises with vb - va", x0 + 320, y0 + 165)
s.mos("pmos", "MP_STAGE2", x0 + 560, y0, "vg", "stage1", "vdd", "vdd", P["s2_units"] * P["ld_w"], P["ld_l"], ng=P["s2_units"])
s.text("eight load units, same current density as the load, no systematic offset", x0 + 620, y0 - 40)
s.chain("rhigh", "RZ", x0 + 800, y0 + 140, "stage1", "miller", P["n_rz"], P["rh_w"], P["rh_l"], net="rz")
s.cap("CC", x0 + 800 + 80 * P["n_rz"], y0 + 140, "miller", "vg", P["cc_w"], P["cc_l"])
cc = P["cc_w"] * P["cc_l"] * 1.5e-3 + 2 * (P["cc_w"] + P["cc_l"]) * 40e-6
s.text(f"Cc about {cc:.1f} pF, Rz {P['n_rz'] * unit / 1e3:.0f} kOhm above 1/gm of MP_STAGE2 to push the zero out of the band", x0 + 800, y0 + 210)
s.save(os.path.join(OUT, "divot_core.sch"))

# divot_mirror
s = Sheet()
for k, n in enumerate(["vdd", "vg", "va", "vb", "top", "nbias", "ibuf"]):
    s.port(n, -400, -200 + 50 * k, k + 1)
for i, (name, d) in enumerate([("M_A", "va"), ("M_B", "vb"), ("M_O", "top")]):
    s.mos("pmos", name, 60 + 260 * i, 0, d, "vg", "vdd", "vdd", P["mm_w"], P["mm_l"], ng=P["mm_ng"])
s.text(f"{fmt(P['mm_w'] * P['mm_l'])} um2 each for 0.5% match, W/L {fmt(P['mm_w'] / P['mm_l'])} keeps them in moderate inversion", 0, 80)
s.text("with 0.18 V of drain room at ss_cold", 0, 105)
s.mos("pmos", "M_AMP", 60, 260, "nbias", "vg", "vdd", "vdd", P["amp_w"], P["ms_l"])
s.text("a quarter of M_A, same length", 0, 320)
s.mos("pmos", "M_BUF", 320, 260, "ibuf", "vg", "vdd", "vdd", P["buf_w"], P["ms_l"])
s.text("a third of M_A, same length", 260, 320)
s.save(os.path.join(OUT, "divot_mirror.sch"))

# divot_startup
s = Sheet()
for k, n in enumerate(["vdd", "vss", "vg"]):
    s.port(n, -400, -200 + 50 * k, k + 1)
s.mos("pmos", "MP_COPY", 60, 0, "sense", "vg", "vdd", "vdd", P["sc_w"], P["sc_l"])
s.text("a third of M_A", 120, -40)
s.text("four Q_S units against one Q_T, so Q_T takes a quarter of the excess and empties hold slowly", -400, 280)
for i in range(P["n_qs"]):
    s.npn(f"Q_S_{i + 1}", 60 - 120 * i, 200, "sense", "sense", "vss")
for i in range(P["n_qt"]):
    s.npn(f"Q_T_{i + 1}", 260 + 120 * i, 200, "hold", "sense", "vss")
s.text("Q_T conducts once the copy current times R_S reaches a VBE, so the threshold tracks VBE over R2", 0, 280)
s.chain("rhigh", "R_S", 300 + 120 * P["n_qt"], 200, "sense", "vss", P["n_rs"], P["rs_w"], P["rs_l"], dx=60, net="rs")
s.text(f"R_S about {P['n_rs'] * rhigh_ohm(P['rs_w'], P['rs_l']) / 1e6:.1f} MOhm, release at about 0.62 of the working current at 27 C", 500, 280)
s.mos("pmos", "MP_HOLD", 260, 0, "hold", "vg", "vdd", "vdd", P["pu_w"], P["pu_l"])
s.text("weak pull-up on vg, it also holds a half-current false state", 320, -40)
s.cap("C_HOLD", 460, 0, "vdd", "hold", P["cu_w"], P["cu_l"])
s.text("lifts hold with the supply ramp, when no current flows yet", 520, 30)
s.mos("nmos", "MN_PULL", 260, 420, "vg", "hold", "vss", "vss", P["pd_w"], P["pd_l"])
s.text("overrides the amplifier's second stage", 320, 460)
s.save(os.path.join(OUT, "divot_startup.sch"))
print("R1 %.0f R2 %.0f unit %.0f" % (r1, P["n_r2"] * unit, unit))
