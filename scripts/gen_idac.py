#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# gen_idac.py   Types out the hoap_idac current DAC schematic
# -----------------------------------------------------------------------------

import argparse
from pathlib import Path

# =============================================================================
# Sizes
# =============================================================================

SOURCE_W, SOURCE_L = "1u", "40u"
HALF_W, HALF_L = "1u", "80u"
CASCODE_W, CASCODE_L, CASCODE_FINGERS = "2u", "2u", 1
SWITCH_W, SWITCH_L = "0.5u", "0.13u"
REFERENCE_UNITS = 10
CASCODE_BIAS_W, CASCODE_BIAS_L = "1u", "80u"
MIRROR_W, MIRROR_L = "10u", "4u"
PULLUP_W, PULLUP_L = "0.5u", "0.5u"
FOOTER_W, FOOTER_L = "1u", "0.13u"

BITS = [5, 4, 3, 2, 1, 0]

PORTS = [("iopin", "vdd"), ("iopin", "vss"), ("opin", "idac"), ("iopin", "ibdac"),
         *(("ipin", f"d{bit}") for bit in BITS), ("ipin", "half"), ("ipin", "en")]

NOTES = [
    "Unit sources: W/L = 1u/40u, one instance each, never m > 1, because copies made with m share one mismatch draw.",
    "L = 40u keeps gm/Id near 7 (strong inversion), for sigma_u of 0.44 % at 82 nA, ss, 0 C against 1.57 %,",
    "and for the half unit's noise (0.11 pA/rtHz at 1 kHz, ff) against 0.14. W = 1u keeps the 4 nm width draw at 0.4 %.",
    "Half unit: W/L = 1u/80u, the unit's overdrive at half its current, so I_B/20.",
    "Reference: 10 unit cells in parallel, diode-connected at ibdac, so one unit carries I_B/10.",
    "Cascodes: W/L = 2u/2u, gates on vcd, a line of their own. Their gate overlap and drain junction feed pd",
    "through the output switch at 1 kHz (0.05 %/V of supply at 8u wide), so they are kept narrow. On the source gate line (ibdac)",
    "their drain overlap to the steered nodes moved every unit by 0.15 %/V of supply at 1 kHz.",
    "L = 2u gives about four times the output resistance of 2u/0.5u, so a unit at pd follows the reference within 0.03 %/V.",
    "vcd: a unit copy into an NMOS mirror (10u/4u) and a 1u/80u diode, so that the source keeps about 0.33 V",
    "of drain-source voltage at ss, 0 C, the same in the reference and in every unit. At half that current",
    "the line took 30 us to come up at ss, 0 C.",
    "The reference is diode-connected at its cascode drain, so its cascode stays in saturation down to ff.",
    "The copy that feeds vcd has its cascode gate on ibdac, so vcd comes up with the reference current at power-up.",
    "Steering switches: W/L = 0.5u/0.13u PMOS per unit, gate at 0 V when on. A low bit steers its units to vss,",
    "so the supply current does not change with code. Two kit inverters per bit give d_n (output switches) and d_p (dump switches).",
    "Power-down (en low): Mpullup (0.5u/0.5u PMOS) pulls ibdac to vdd, so that no unit copies anything, and",
    "Mfooter (1u/0.13u NMOS) under the joined sources of the vcd mirror cuts the two vcd branches. A long NMOS",
    "leaks far more when off than a short one, so the footer is short: about 1 nA at ff, 70 C, and 0.1 mV across it",
    "in operation. The pull-up is a PMOS of L = 0.5u, which leaks 0.1 nA into ibdac at ff, 70 C with en high,",
    "against 1.0 nA at L = 0.13u. Every other path from vdd to vss runs through a unit source, off with ibdac at vdd,",
    "or through the kit inverters, whose leakage of about 1.7 nA each at ff, 70 C is left.",
    "The drawn DAC routes the gate line ibdac over a vdd shield: at 1 kHz every 10 fF from it to vss would move",
    "the DAC current by 0.007 %/V of supply.",
]

# =============================================================================
# Schematic text
# =============================================================================

PMOS = "sg13g2_pr/sg13_lv_pmos.sym"
INVERTER = "sg13g2_stdcells/sg13g2_inv_1.sym"


class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def text(self, words, x, y, size=0.3):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def port(self, kind, name, x, y):
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p_{name} lab={name}}}")

    def label(self, x, y, net, flip=False):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {int(flip)} {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def wire(self, x1, y1, x2, y2, net):
        self.lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def pmos(self, name, x, y, drain, gate, source, w, l, fingers=1):
        self.lines.append(f"C {{{PMOS}}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={fingers} m=1 model=sg13_lv_pmos spiceprefix=X}}")
        self.label(x - 20, y, gate)
        self.label(x + 20, y, "vdd", flip=True)
        return (x + 20, y + 30, drain), (x + 20, y - 30, source)

    def nmos(self, name, x, y, drain, gate, source, w, l):
        self.lines.append(f"C {{sg13g2_pr/sg13_lv_nmos.sym}} {x} {y} 0 0 {{name={name} l={l} w={w} ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}}")
        self.label(x - 20, y, gate)
        self.label(x + 20, y, "vss", flip=True)
        self.label(x + 20, y - 30, drain, flip=True)
        self.label(x + 20, y + 30, source, flip=True)

    def inverter(self, name, x, y, net_in, net_out):
        self.lines.append(f"C {{{INVERTER}}} {x} {y} 0 0 {{name={name} VDD=vdd VSS=vss prefix=sg13g2_ }}")
        self.label(x - 40, y, net_in)
        self.label(x + 40, y, net_out, flip=True)

    def cell(self, suffix, x, y, w, l, steer_on=None, steer_off=None, out="idac"):
        """Source, cascode and, where steered, the output and dump switches, joined by wires."""
        middle, steer = f"mid_{suffix}", f"steer_{suffix}" if steer_on else "ibdac"
        (dx, dy, _), (_, sy, _) = self.pmos(f"Msource_{suffix}", x, y, middle, "ibdac", "vdd", w, l)
        self.label(x + 20, sy, "vdd", flip=True)
        (cx, cy, _), (_, csy, _) = self.pmos(f"Mcascode_{suffix}", x, y + 100, steer, "vcd", middle, CASCODE_W, CASCODE_L, CASCODE_FINGERS)
        self.wire(dx, dy, dx, csy, middle)
        self.label(dx, dy, middle, flip=True)
        if not steer_on:
            self.label(cx, cy, "ibdac", flip=True)
            return
        self.label(cx, cy, steer, flip=True)
        self.wire(cx, cy, cx, cy + 20, steer)
        self.wire(cx, cy + 20, cx, cy + 40, steer)
        self.wire(cx, cy + 20, cx + 100, cy + 20, steer)
        self.wire(cx + 100, cy + 20, cx + 100, cy + 40, steer)
        (ox, oy, _), _ = self.pmos(f"Moutput_{suffix}", x, y + 200, out, steer_on, steer, SWITCH_W, SWITCH_L)
        self.label(ox, oy, out, flip=True)
        (ux, uy, _), _ = self.pmos(f"Mdump_{suffix}", x + 100, y + 200, "vss", steer_off, steer, SWITCH_W, SWITCH_L)
        self.label(ux, uy, "vss", flip=True)


def schematic():
    sheet = Sheet()
    rule = "-" * 72
    sheet.text(f"{rule}\nhoap_idac.sch   6-bit current DAC, generated by scripts/gen_idac.py\n{rule}", -400, -700, 0.4)

    # ports
    for index, (kind, name) in enumerate(PORTS):
        sheet.port(kind, name, -400, -500 + 40 * index)

    # sizing notes
    sheet.text("\n".join(NOTES), 400, -700, 0.3)

    # reference
    sheet.text("reference, 10 units, diode-connected at ibdac", 400, -330)
    for index in range(REFERENCE_UNITS):
        sheet.cell(f"ref{index}", 400 + 200 * index, -200, SOURCE_W, SOURCE_L)

    # power-down
    sheet.text("power-down: ibdac to vdd, vcd mirror footed", 2600, -330)
    (px, py, _), (_, psy, _) = sheet.pmos("Mpullup", 2600, -200, "ibdac", "en", "vdd", PULLUP_W, PULLUP_L)
    sheet.label(2620, psy, "vdd", flip=True)
    sheet.label(px, py, "ibdac", flip=True)
    sheet.nmos("Mfooter", 2800, 0, "foot_vcd", "en", "vss", FOOTER_W, FOOTER_L)
    sheet.text("Mpullup 0.5u/0.5u: 0.1 nA into ibdac at ff, 70 C with en high", 2600, -150, 0.2)
    sheet.text("Mfooter 1u/0.13u: short, so about 1 nA when off at ff, 70 C", 2600, 50, 0.2)

    # cascode bias: a unit copy mirrored into a long diode
    sheet.text("cascode bias vcd", 3200, -330)
    sheet.text("unit copy into a 10u/4u mirror; 1u/80u diode keeps the sources at 0.33 V of V_DS at ss", 3200, -300, 0.2)
    (dx, dy, _), (_, sy, _) = sheet.pmos("Msource_vcd", 3200, -200, "mid_vcd", "ibdac", "vdd", SOURCE_W, SOURCE_L)
    sheet.label(3220, sy, "vdd", flip=True)
    sheet.label(dx, dy, "mid_vcd", flip=True)
    (cx, cy, _), (_, csy, _) = sheet.pmos("Mcascode_vcd", 3200, -100, "mirror_vcd", "ibdac", "mid_vcd", CASCODE_W, CASCODE_L, CASCODE_FINGERS)
    sheet.label(3220, csy, "mid_vcd", flip=True)
    sheet.label(cx, cy, "mirror_vcd", flip=True)
    sheet.nmos("Mdiode_vcd", 3200, 0, "mirror_vcd", "mirror_vcd", "foot_vcd", MIRROR_W, MIRROR_L)
    sheet.nmos("Msink_vcd", 3400, 0, "vcd", "mirror_vcd", "foot_vcd", MIRROR_W, MIRROR_L)
    (bx, by, _), (_, bsy, _) = sheet.pmos("Mbias_vcd", 3400, -200, "vcd", "vcd", "vdd", CASCODE_BIAS_W, CASCODE_BIAS_L)
    sheet.label(3420, bsy, "vdd", flip=True)
    sheet.label(bx, by, "vcd", flip=True)

    # binary-weighted units, one row per bit
    unit, row = 0, 0
    groups = [(f"d{bit}", 2 ** bit, SOURCE_L) for bit in BITS] + [("half", 1, HALF_L)]
    for bit, count, length in groups:
        y = 200 + 500 * row
        sheet.text(f"{bit}: {count} unit{'s' * (count > 1)}" if bit != "half" else "half: one half unit, I_B/20", -400, y - 130)
        sheet.inverter(f"x{bit}_n", -300, y, bit, f"{bit}_n")
        sheet.inverter(f"x{bit}_p", -300, y + 100, f"{bit}_n", f"{bit}_p")
        for index in range(count):
            suffix = "half" if bit == "half" else f"u{unit}"
            sheet.cell(suffix, 200 + 250 * index, y, SOURCE_W, length, f"{bit}_n", f"{bit}_p")
            unit += bit != "half"
        row += 1

    header = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    return header + "\n".join(sheet.lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write xschem/hoap_idac.sch")
    parser.add_argument("--output", default=Path(__file__).resolve().parent.parent / "xschem" / "hoap_idac.sch", type=Path)
    arguments = parser.parse_args()
    arguments.output.write_text(schematic())


if __name__ == "__main__":
    main()
