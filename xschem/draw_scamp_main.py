"""Places the symbols and wires of xschem/scamp_main.sch: python3 xschem/draw_scamp_main.py xschem/scamp_main.sch."""
import sys

CELL = "scamp_main"
STUB = 30
BODY_STUB = 90


class Sheet:
    def __init__(self):
        self.out = []
        self.labels = 0

    def emit(self, line):
        self.out.append(line)

    def text(self, s, x, y, size):
        self.emit(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")

    def wire(self, net, *points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.emit(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def label(self, at, net, rot, flip):
        self.labels += 1
        self.emit(f"C {{lab_pin.sym}} {at[0]} {at[1]} {rot} {flip} "
                  f"{{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def pin(self, at, direction, net, length=STUB):
        x, y = at
        end, rot, flip = {"left": ((x - length, y), 0, 0), "right": ((x + length, y), 0, 1),
                          "up": ((x, y - length), 3, 1), "down": ((x, y + length), 1, 1)}[direction]
        self.wire(net, at, end)
        self.label(end, net, rot, flip)

    def tag(self, at, net, vertical=False):
        self.labels += 1
        self.emit(f"C {{lab_wire.sym}} {at[0]} {at[1]} {1 if vertical else 0} 0 "
                  f"{{name=l{self.labels} lab={net}}}")

    def mos(self, name, kind, line, y, flip=False):
        """A transistor whose drain, source and body sit on the vertical x = line."""
        x = line + 20 if flip else line - 20
        gate = (line + 40, y) if flip else (line - 40, y)
        top, bottom = (line, y - 30), (line, y + 30)
        pins = {"g": gate, "b": (line, y)}
        if kind == "pfet":
            pins.update(s=top, d=bottom)
        else:
            pins.update(d=top, s=bottom)
        self.emit(f'C {{sky130_fd_pr/{kind}_g5v0d10v5.sym}} {x} {y} 0 {1 if flip else 0} '
                  f'{{name="tcleval([sizes_instances {CELL} devices {name}])"\n'
                  f'L="tcleval([sizes_get {CELL} devices {name} l_um])"\n'
                  f'W="tcleval([sizes_width {CELL} {name}])"\n'
                  f'nf="tcleval([sizes_get {CELL} devices {name} nf])"\n'
                  "mult=1\n"
                  "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
                  "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
                  "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
                  "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
                  "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
                  "sa=0 sb=0 sd=0\n"
                  f"model={kind}_g5v0d10v5\n"
                  "spiceprefix=X\n"
                  "}")
        return pins

    def cap(self, name, x, y):
        self.emit(f'C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 '
                  f'{{name="tcleval([sizes_instances {CELL} capacitors {name}])"\n'
                  f'W="tcleval([sizes_get {CELL} capacitors {name} w_um])"\n'
                  f'L="tcleval([sizes_get {CELL} capacitors {name} l_um])"\n'
                  "MF=1\n"
                  "model=cap_mim_m3_1\n"
                  "spiceprefix=X\n"
                  "}")
        return {"top": (x, y - 30), "bottom": (x, y + 30)}


def body_side(flip):
    """Body stubs leave the drain-source line away from the gate, across the device text."""
    return "left" if flip else "right"


def gate_side(flip):
    return "right" if flip else "left"


def device(sheet, name, kind, line, y, flip=False, gate=None, body=None):
    pins = sheet.mos(name, kind, line, y, flip)
    if gate:
        sheet.pin(pins["g"], gate_side(flip), gate)
    if body:
        sheet.pin(pins["b"], body_side(flip), body, BODY_STUB)
    return pins


def rail_up(sheet, at, net):
    sheet.pin(at, "up", net)


def rail_down(sheet, at, net):
    sheet.pin(at, "down", net)


TITLE = "scamp_main: MainAmp, rail-to-rail input pairs, REF switch, gain-boosted folded cascode and class-AB output stage"
NOTE = """Written by xschem/draw_scamp_main.py, which places every symbol and wire; change it and run it again.
Every W, L, nf and count comes from design/scamp_main.sizes.json (xschem/sizes.tcl), where a transistor's W
is the finger width times nf. A device or capacitor of count N is drawn once, and its name lists the units
NAME_1 to NAME_N (sizes_instances), so xschem writes one card per unit and the netlist follows the count.
CM1 and CM2 run from OUT to the output gates GP and GN. A capacitor on the gain-boosted fold FB2 would make its
booster loop ring, and cascoded Miller compensation through FT2 left the closed MainAmp oscillating into 300 pF.
MQP1, MQN1, MQP2 and MQN2 are off devices that give each input a junction to each rail. In scamp the inputs
see only res_xhigh_po resistors and gates, and without them an op found a root of the kit's resistor model at
hundreds of volts.
Testbenches tie SD to VSS and return ISP and ISN to OUT through 10 kOhm sense resistors.
xschem/check_devices.py fails the netlist when a unit, a terminal or a size differs from the sizes file."""
PORTS = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "INP"), ("ipin", "INN"), ("opin", "OUT"), ("ipin", "REF"),
         ("ipin", "VBN"), ("ipin", "VBP"), ("ipin", "VCP"), ("ipin", "VBNO"), ("ipin", "VBPO"), ("ipin", "SD"),
         ("opin", "ISP"), ("opin", "ISN")]


def draw(s):
    s.emit("v {xschem version=3.4.7 file_version=1.2}")
    for key in "GKVSE":
        s.emit(f"{key} {{}}")
    s.text(TITLE, -400, -900, 0.5)
    s.text(NOTE, -400, -840, 0.3)
    s.text("ports", -400, -560, 0.4)
    for k, (symbol, net) in enumerate(PORTS, 1):
        s.emit(f"C {{{symbol}.sym}} -380 {-520 + 40 * (k - 1)} 0 0 {{name=p{k} lab={net} sim_pinnumber={k}}}")
    input_stage(s)
    summing(s)
    class_ab_bias(s)
    output_stage(s)
    shutdown(s)
    input_clamps(s)


def input_stage(s):
    s.text("input pairs with bodies on the rails, REF switch and n tail mirror", 0, -680, 0.4)
    tail = device(s, "MTP", "pfet", 360, -520, gate="VBP", body="VDD")
    rail_up(s, tail["s"], "VDD")
    p1 = device(s, "MP1", "pfet", 100, -380, gate="INP", body="VDD")
    p2 = device(s, "MP2", "pfet", 360, -380, gate="INN", body="VDD")
    switch = device(s, "MSW", "pfet", 620, -380, gate="REF", body="VDD")
    s.wire("SP", tail["d"], (360, -440), p2["s"])
    s.wire("SP", p1["s"], (100, -440), (360, -440), (620, -440), switch["s"])
    s.tag((230, -440), "SP")
    rail_down(s, p1["d"], "FB2")
    rail_down(s, p2["d"], "FB1")

    diode = device(s, "MMD", "nfet", 620, -220, flip=True, body="VSS")
    mirror = device(s, "MMO", "nfet", 880, -220, body="VSS")
    rail_down(s, diode["s"], "VSS")
    rail_down(s, mirror["s"], "VSS")
    s.wire("SWD", switch["d"], (620, -300), diode["d"])
    s.wire("SWD", (620, -300), (720, -300), (720, -220))
    s.wire("SWD", diode["g"], (720, -220), mirror["g"])
    s.tag((670, -300), "SWD")

    n1 = device(s, "MN1", "nfet", 880, -380, gate="INP", body="VSS")
    n2 = device(s, "MN2", "nfet", 1140, -380, gate="INN", body="VSS")
    rail_up(s, n1["d"], "FT2")
    rail_up(s, n2["d"], "FT1")
    s.wire("SN", mirror["d"], (880, -300), n1["s"])
    s.wire("SN", (880, -300), (1140, -300), n2["s"])
    s.tag((1010, -300), "SN")


def summing(s):
    left, right = 1700, 2600
    s.text("summing circuit, gain-boosted nfet cascodes, floating source MFP and MFN, class-AB control MAP and MAN",
           1360, -680, 0.4)

    # pfet mirror and cascodes
    t1 = device(s, "MT1", "pfet", left, -540, flip=True, body="VDD")
    t2 = device(s, "MT2", "pfet", right, -540, body="VDD")
    s.wire("VDD", (left - 40, -600), (left, -600), (right, -600))
    s.label((left - 40, -600), "VDD", 0, 0)
    s.wire("VDD", (left, -600), t1["s"])
    s.wire("VDD", (right, -600), t2["s"])
    s.wire("L1", t1["g"], t2["g"])
    s.tag(((left + right) // 2, -540), "L1")
    c1 = device(s, "MPC1", "pfet", left, -400, flip=True, body="FT1")
    c2 = device(s, "MPC2", "pfet", right, -400, body="FT2")
    s.wire("VCP", c1["g"], c2["g"])
    s.tag(((left + right) // 2, -400), "VCP")
    s.wire("FT1", t1["d"], (left, -470), c1["s"])
    s.pin((left, -470), "left", "FT1", 40)
    s.wire("FT2", t2["d"], (right, -470), c2["s"])
    s.pin((right, -470), "right", "FT2", 40)

    # floating source and class-AB control
    fp = device(s, "MFP", "pfet", left, -260, flip=True, gate="VAP", body="L1")
    fn = device(s, "MFN", "nfet", left + 260, -260, gate="VAN", body="VSS")
    ap = device(s, "MAP", "pfet", right, -260, gate="VAP", body="GP")
    an = device(s, "MAN", "nfet", right - 260, -260, flip=True, gate="VAN", body="VSS")
    s.wire("L1", c1["d"], (left, -330), fp["s"])
    s.wire("L1", (left, -330), (left + 260, -330), fn["d"])
    s.tag((left + 130, -330), "L1")
    s.wire("L2", fp["d"], (left, -190))
    s.wire("L2", (left, -190), (left + 260, -190), fn["s"])
    s.tag((left + 130, -190), "L2")
    s.wire("GP", c2["d"], (right, -330), ap["s"])
    s.wire("GP", (right, -330), (right - 260, -330), an["d"])
    s.tag((right - 130, -330), "GP")
    s.wire("GN", ap["d"], (right, -190))
    s.wire("GN", (right, -190), (right - 260, -190), an["s"])
    s.tag((right - 130, -190), "GN")

    # nfet cascodes and their boosters
    nc1 = device(s, "MNC1", "nfet", left, -120, body="VSS")
    nc2 = device(s, "MNC2", "nfet", right, -120, flip=True, body="VSS")
    s.wire("L2", (left, -190), nc1["d"])
    s.wire("GN", (right, -190), nc2["d"])
    booster_left, booster_right = left - 260, right + 260
    load1 = device(s, "MXL1", "pfet", booster_left, -190, gate="VBP", body="VDD")
    boost1 = device(s, "MX1", "nfet", booster_left, -50, gate="FB1", body="VSS")
    rail_up(s, load1["s"], "VDD")
    rail_down(s, boost1["s"], "VSS")
    s.wire("GB1", load1["d"], (booster_left, -120), boost1["d"])
    s.wire("GB1", (booster_left, -120), nc1["g"])
    s.tag(((booster_left + left) // 2 - 20, -120), "GB1")
    load2 = device(s, "MXL2", "pfet", booster_right, -190, flip=True, gate="VBP", body="VDD")
    boost2 = device(s, "MX2", "nfet", booster_right, -50, flip=True, gate="FB2", body="VSS")
    rail_up(s, load2["s"], "VDD")
    rail_down(s, boost2["s"], "VSS")
    s.wire("GB2", load2["d"], (booster_right, -120), boost2["d"])
    s.wire("GB2", (booster_right, -120), nc2["g"])
    s.tag(((booster_right + right) // 2 + 20, -120), "GB2")

    # nfet sinks
    b1 = device(s, "MB1", "nfet", left, 100, gate="VBN", body="VSS")
    b2 = device(s, "MB2", "nfet", right, 100, flip=True, gate="VBN", body="VSS")
    s.wire("FB1", nc1["s"], (left, -10), b1["d"])
    s.pin((left, -10), "left", "FB1", 40)
    s.wire("FB2", nc2["s"], (right, -10), b2["d"])
    s.pin((right, -10), "right", "FB2", 40)
    s.wire("VSS", b1["s"], (left, 160))
    s.wire("VSS", b2["s"], (right, 160))
    s.wire("VSS", (left - 40, 160), (left, 160), (right, 160))
    s.label((left - 40, 160), "VSS", 0, 0)


def class_ab_bias(s):
    s.text("class-AB bias, VAN and VAP from stacked diodes fed by bias units", 0, 300, 0.4)

    # VAN
    feed = device(s, "MBN", "pfet", 200, 440, gate="VBPO", body="VDD")
    upper = device(s, "MDN2", "nfet", 200, 580, flip=True, body="VSS")
    lower = device(s, "MDN1", "nfet", 200, 720, flip=True, body="VSS")
    rail_up(s, feed["s"], "VDD")
    rail_down(s, lower["s"], "VSS")
    s.wire("VAN", feed["d"], (200, 510), upper["d"])
    s.wire("VAN", (200, 510), (280, 510), (280, 580), upper["g"])
    s.pin((280, 510), "right", "VAN", 50)
    s.wire("DN", upper["s"], (200, 650), lower["d"])
    s.wire("DN", (200, 650), (280, 650), (280, 720), lower["g"])
    s.tag((240, 650), "DN")

    # VAP
    top = device(s, "MDP1", "pfet", 560, 440, flip=True, body="VDD")
    bottom = device(s, "MDP2", "pfet", 560, 580, flip=True, body="DP")
    sink = device(s, "MBP", "nfet", 560, 720, gate="VBNO", body="VSS")
    rail_up(s, top["s"], "VDD")
    rail_down(s, sink["s"], "VSS")
    s.wire("DP", top["d"], (560, 510), bottom["s"])
    s.wire("DP", (560, 510), (640, 510), (640, 440), top["g"])
    s.tag((600, 510), "DP")
    s.wire("VAP", bottom["d"], (560, 650), sink["d"])
    s.wire("VAP", (560, 650), (640, 650), (640, 580), bottom["g"])
    s.pin((640, 650), "right", "VAP", 50)


def output_stage(s):
    s.text("output stage, sense replicas and Miller capacitors from OUT to the gates", 880, 300, 0.4)
    sense_p = device(s, "MSP", "pfet", 1000, 440, gate="GP", body="VDD")
    sense_n = device(s, "MSN", "nfet", 1000, 680, gate="GN", body="VSS")
    rail_up(s, sense_p["s"], "VDD")
    rail_down(s, sense_p["d"], "ISP")
    rail_up(s, sense_n["d"], "ISN")
    rail_down(s, sense_n["s"], "VSS")

    top = device(s, "MOP", "pfet", 1260, 440, gate="GP", body="VDD")
    bottom = device(s, "MON", "nfet", 1260, 680, gate="GN", body="VSS")
    rail_up(s, top["s"], "VDD")
    rail_down(s, bottom["s"], "VSS")
    m1 = s.cap("CM1", 1480, 460)
    m2 = s.cap("CM2", 1880, 460)
    s.wire("OUT", top["d"], (1260, 560), bottom["d"])
    s.wire("OUT", (1260, 560), (1480, 560), (1880, 560), (1940, 560))
    s.label((1940, 560), "OUT", 0, 1)
    s.wire("OUT", m1["bottom"], (1480, 560))
    s.wire("OUT", m2["bottom"], (1880, 560))
    s.wire("GP", m1["top"], (1480, 390), (1540, 390))
    s.label((1540, 390), "GP", 0, 1)
    s.wire("GN", m2["top"], (1880, 390), (1940, 390))
    s.label((1940, 390), "GN", 0, 1)


def shutdown(s):
    s.text("shutdown, SD high pulls GP and VAP to VDD and GN and VAN to VSS", 2180, 300, 0.4)
    inverter_p = device(s, "MIP", "pfet", 2330, 440, body="VDD")
    inverter_n = device(s, "MIN", "nfet", 2330, 680, body="VSS")
    rail_up(s, inverter_p["s"], "VDD")
    rail_down(s, inverter_n["s"], "VSS")
    s.wire("SD", inverter_p["g"], (2260, 440), (2260, 560), (2260, 680), inverter_n["g"])
    s.pin((2260, 560), "left", "SD", 50)
    s.wire("SDB", inverter_p["d"], (2330, 560), inverter_n["d"])
    s.pin((2330, 560), "right", "SDB", 130)

    for line, p, n, high, low in ((2630, "MSGP", "MSGN", "GP", "GN"), (2900, "MSAP", "MSAN", "VAP", "VAN")):
        up = device(s, p, "pfet", line, 440, gate="SDB", body="VDD")
        down = device(s, n, "nfet", line, 680, gate="SD", body="VSS")
        rail_up(s, up["s"], "VDD")
        rail_down(s, up["d"], high)
        rail_up(s, down["d"], low)
        rail_down(s, down["s"], "VSS")


def input_clamps(s):
    s.text("off clamps, a junction from each input to each rail", 3170, 300, 0.4)
    for line, p, n, node in ((3200, "MQP1", "MQN1", "INP"), (3470, "MQP2", "MQN2", "INN")):
        up = device(s, p, "pfet", line, 440, gate="VDD", body="VDD")
        down = device(s, n, "nfet", line, 680, gate="VSS", body="VSS")
        rail_up(s, up["s"], "VDD")
        rail_down(s, up["d"], node)
        rail_up(s, down["d"], node)
        rail_down(s, down["s"], "VSS")


if __name__ == "__main__":
    sheet = Sheet()
    draw(sheet)
    open(sys.argv[1], "w").write("\n".join(sheet.out) + "\n")
