#!/usr/bin/env python3
# Clock generator schematic writer

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "xschem" / "ow_clockgen.sch"

PORTS = (
    [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "clk_in"), ("ipin", "rst_n")]
    + [("opin", f"ph{k}") for k in range(8)]
    + [("opin", f"phb{k}") for k in range(8)]
    + [("opin", "strobe")]
)

# Logic and driver sizes (um)
N_MIN, P_MIN = 0.42, 0.84
N_STACK = 0.84
N_DRIVE, P_DRIVE = 1.0, 2.0
LENGTH = 0.15

# Latch clock delay: 250 kOhm of poly, 105 fF of MIM
DELAY_LENGTH = 250
DELAY_SIDE = 7

# Weak latch keepers: 0.42/15 um, about 3 uA at ss_cold
# (an nfet of L=20 gives nan in the ss model at -40 C and zero bias)
KEEPER_W, KEEPER_L = 0.42, 15

# Latch storage nodes: 50 fF of MIM each, written in about 0.5 ns
STORE_SIDE = 5

# Strobe delay: 100 kOhm, 50 fF, after the phases fall
STROBE_LENGTH = 100
STROBE_SIDE = 5

# Johnson decode: phase k is high for state a_k and b_k
DECODE = [
    ("qb0", "qb3"),
    ("q0", "qb1"),
    ("q1", "qb2"),
    ("q2", "qb3"),
    ("q0", "q3"),
    ("qb0", "q1"),
    ("qb1", "q2"),
    ("qb2", "q3"),
]

# Counter inputs; bit 2 is gated so that illegal states fall into the cycle
DATA = ["qb3", "q0", "d2", "q2"]

JUNCTIONS = (
    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
    "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0"
)

PITCH_X = 140
PITCH_Y = 200


class Sheet:
    def __init__(self):
        self.lines = []
        self.count = 0
        self.labels = 0

    def text(self, words, x, y, size=0.25):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, net, x, y, flip=0):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def mos(self, kind, name, drain, gate, source, width, x, y, length=LENGTH):
        """Place one kit transistor with a label on every terminal."""
        self.count += 1
        model = "nfet_01v8" if kind == "n" else "pfet_01v8"
        body = "vss" if kind == "n" else "vdd"
        self.lines.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={length} W={width} "
            f"nf=1 mult=1 {JUNCTIONS} model={model} spiceprefix=X}}"
        )
        top, bottom = (drain, source) if kind == "n" else (source, drain)
        self.label(top, x + 20, y - 30, 1)
        self.label(bottom, x + 20, y + 30, 1)
        self.label(gate, x - 20, y)
        self.label(body, x + 20, y, 1)


    def resistor(self, name, plus, minus, length, x, y):
        """Place a kit poly resistor, body to vss."""
        self.lines.append(
            f"C {{sky130_fd_pr/res_high_po_0p35.sym}} {x} {y} 0 0 {{name={name} model=res_high_po_0p35 "
            f"L={length} mult=1 spiceprefix=X}}"
        )
        self.label(plus, x, y - 30, 1)
        self.label(minus, x, y + 30, 1)
        self.label("vss", x - 20, y)

    def capacitor(self, name, top, side, x, y):
        """Place a kit MIM capacitor to vss."""
        self.lines.append(
            f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} model=cap_mim_m3_1 "
            f"W={side} L={side} MF=1 spiceprefix=X}}"
        )
        self.label(top, x, y - 30, 1)
        self.label("vss", x, y + 30, 1)


class Cell:
    """A row of gates; each gate is a list of transistors laid out left to right."""

    def __init__(self, sheet, prefix, x, y):
        self.sheet = sheet
        self.prefix = prefix
        self.x = x
        self.y = y
        self.index = 0

    def device(self, kind, drain, gate, source, width, length=LENGTH):
        self.index += 1
        slot = (self.index - 1) // 2
        row = (self.index - 1) % 2
        self.sheet.mos(kind, f"M{self.prefix}_{self.index}", drain, gate, source, width,
                       self.x + slot * PITCH_X, self.y + row * 100, length)

    def pair(self, p, n, length=LENGTH):
        self.device("p", *p, length)
        self.device("n", *n, length)

    def inverter(self, a, out, wn=N_MIN, wp=P_MIN, length=LENGTH):
        self.pair((out, a, "vdd", wp), (out, a, "vss", wn), length)

    def nor2(self, a, b, out, node):
        self.pair((node, a, "vdd", 2 * P_MIN), (out, a, "vss", N_MIN))
        self.pair((out, b, node, 2 * P_MIN), (out, b, "vss", N_MIN))

    def gate_pass(self, a, b, on, off):
        self.pair((b, off, a, P_MIN), (b, on, a, N_MIN))

    def oai21(self, a, b, c, out, pnode, nnode):
        """out = not((a or b) and c)"""
        self.pair((pnode, a, "vdd", 2 * P_MIN), (nnode, a, "vss", N_STACK))
        self.pair((out, b, pnode, 2 * P_MIN), (nnode, b, "vss", N_STACK))
        self.pair((out, c, "vdd", P_MIN), (out, c, nnode, N_STACK))

    def aoi31(self, a, b, c, d, out, pnode, n1, n2):
        """out = not((a and b and c) or d)"""
        self.pair((out, a, pnode, P_MIN), (out, a, n1, N_STACK))
        self.pair((out, b, pnode, P_MIN), (n1, b, n2, N_STACK))
        self.pair((out, c, pnode, P_MIN), (n2, c, "vss", N_STACK))
        self.pair((pnode, d, "vdd", P_MIN), (out, d, "vss", N_MIN))


def build():
    sheet = Sheet()
    sheet.text("ow_clockgen: eight-phase non-overlapping clock", 0, -700, 0.5)
    sheet.text("Generated by scripts/clockgen_schematic.py; edit the script, not this file", 0, -620, 0.3)

    # Place ports
    for index, (kind, net) in enumerate(PORTS):
        sheet.lines.append(f"C {{{kind}.sym}} -300 {-400 + index * 40} 0 0 {{name=p{index + 1} lab={net}}}")

    # Buffer clock and reset
    row = Cell(sheet, "CK", 0, -400)
    sheet.text("clock and reset buffers", 0, -520)
    sheet.text("clk drives eight phase gates and, through an RC delay, strobe", 0, -490, 0.2)
    row.inverter("clk_in", "clk_n")
    row.inverter("clk_n", "clk", N_DRIVE, P_DRIVE)
    row.inverter("rst_n", "reset", 2 * N_MIN, 2 * P_MIN)

    # Delay strobe past the read switches
    sheet.text("strobe rises after clk falls, once every read switch is off", 0, -560, 0.2)
    row.inverter("clk", "strobe_early")
    row.inverter("strobe_rc", "strobe_n")
    row.inverter("strobe_n", "strobe", N_DRIVE, P_DRIVE)
    sheet.resistor("RSTROBE", "strobe_early", "strobe_rc", STROBE_LENGTH, 2800, -400)
    sheet.capacitor("CSTROBE", "strobe_rc", STROBE_SIDE, 2800, -300)

    # Make non-overlapping latch clocks
    latch = Cell(sheet, "NO", 1200, -400)
    sheet.text("non-overlapping latch clocks", 1200, -520)
    sheet.text("Each NOR waits for the other latch clock to decay through 250 kOhm and 105 fF (25 ns).", 1200, -490, 0.2)
    sheet.text("The delay sits in a resistor and a capacitor, which the simulator resolves, so a step of", 1200, -465, 0.2)
    sheet.text("several ns never opens both latches at once, as it can when only gate delays separate them.", 1200, -440, 0.2)
    latch.nor2("clk_n", "slave_delayed", "master_early", "master_nor")
    latch.inverter("master_early", "master_clk_n", 2 * N_MIN, 2 * P_MIN)
    latch.inverter("master_clk_n", "master_clk", 2 * N_MIN, 2 * P_MIN)
    latch.nor2("clk", "master_delayed", "slave_early", "slave_nor")
    latch.inverter("slave_early", "slave_clk_n", 2 * N_MIN, 2 * P_MIN)
    latch.inverter("slave_clk_n", "slave_clk", 2 * N_MIN, 2 * P_MIN)
    sheet.resistor("RMASTER", "master_clk", "master_delayed", DELAY_LENGTH, 2500, -400)
    sheet.capacitor("CMASTER", "master_delayed", DELAY_SIDE, 2500, -300)
    sheet.resistor("RSLAVE", "slave_clk", "slave_delayed", DELAY_LENGTH, 2650, -400)
    sheet.capacitor("CSLAVE", "slave_delayed", DELAY_SIDE, 2650, -300)

    # Place flip-flops
    sheet.text("The slave input has an inverter of its own, so that opening the slave cannot pull the master's hold loop.", 0, -200, 0.2)
    sheet.text("Each latch holds through a weak keeper (0.42/15 um). With 0.42/2 um keepers, a closed latch", 0, -175, 0.2)
    sheet.text("flipped in simulation in one coarse step across a clock edge; at 0.42/15 um none did at any step up to tclk/56.", 0, -150, 0.2)
    sheet.text("Each storage node also carries 50 fF, so that one coarse step cannot swing it past mid-supply.", 0, -125, 0.2)
    for bit in range(4):
        y = bit * PITCH_Y * 2
        sheet.text(f"bit {bit}: falling-edge master-slave flip-flop, reset to 0, minimum logic", 0, y - 80)
        flop = Cell(sheet, f"FF{bit}", 0, y)
        flop.inverter(DATA[bit], f"data_n{bit}")
        flop.gate_pass(f"data_n{bit}", f"master_n{bit}", "master_clk", "master_clk_n")
        flop.nor2(f"master_n{bit}", "reset", f"master{bit}", f"master_stack{bit}")
        flop.inverter(f"master{bit}", f"hold{bit}", KEEPER_W, KEEPER_W, KEEPER_L)
        flop.gate_pass(f"hold{bit}", f"master_n{bit}", "master_clk_n", "master_clk")
        flop.inverter(f"master{bit}", f"slave_in{bit}")
        flop.gate_pass(f"slave_in{bit}", f"slave_n{bit}", "slave_clk", "slave_clk_n")
        flop.nor2(f"slave_n{bit}", "reset", f"q{bit}", f"slave_stack{bit}")
        flop.inverter(f"q{bit}", f"qb{bit}")
        flop.inverter(f"q{bit}", f"slave_hold{bit}", KEEPER_W, KEEPER_W, KEEPER_L)
        flop.gate_pass(f"slave_hold{bit}", f"slave_n{bit}", "slave_clk_n", "slave_clk")
        sheet.capacitor(f"CM{bit}", f"master_n{bit}", STORE_SIDE, 2000, y)
        sheet.capacitor(f"CS{bit}", f"slave_n{bit}", STORE_SIDE, 2150, y)

    # Gate bit 2 for self-correction
    sheet.text("d2 = q1 and (q0 or q2): clears the illegal cycle", 1900, 2 * PITCH_Y * 2 - 80)
    fix = Cell(sheet, "FIX", 1900, 2 * PITCH_Y * 2)
    fix.oai21("q0", "q2", "q1", "d2_n", "fix_p", "fix_n")
    fix.inverter("d2_n", "d2")

    # Decode and drive phases
    for k, (a, b) in enumerate(DECODE):
        y = 1800 + k * PITCH_Y * 1.5
        sheet.text(f"phase {k}: {a} and {b} and clk, forced high by reset", 0, y - 80)
        sheet.text("drivers 1/2 um: 30 fF switch gates per line", 1200, y - 80, 0.2)
        phase = Cell(sheet, f"PH{k}", 0, y)
        phase.aoi31(a, b, "clk", "reset", f"phase_n{k}", f"phase_p{k}",
                    f"phase_stack_a{k}", f"phase_stack_b{k}")
        phase.inverter(f"phase_n{k}", f"ph{k}", N_DRIVE, P_DRIVE)
        phase.inverter(f"phase_n{k}", f"phase{k}")
        phase.inverter(f"phase{k}", f"phb{k}", N_DRIVE, P_DRIVE)

    return sheet


def main():
    print(f"writing {OUTPUT.relative_to(ROOT)}")
    sheet = build()
    header = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    OUTPUT.write_text("\n".join(header + sheet.lines) + "\n")
    print(f"{sheet.count} transistors, 3 resistors, 11 capacitors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
