import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tools"))
from xsch import Schematic

TOP_UNITS, BOTTOM_UNITS = 5, 23     # vosc = 28/23 of vref_reg
DIRECT_CAPS = 10
DAMPED_CAPS = 160
DAMPED_MOS_FINGERS = 200
DAMPING_RESISTORS = 5

s = Schematic("regulator", [("vref_reg", "in"), ("ib_reg", "in"), ("vosc", "out"),
                            ("vdd", "inout"), ("vss", "inout")])

# ERROR AMPLIFIER
s.nfet("mn_bias", "ib_reg", "ib_reg", "vss", why="20 uA diode for the bias current", W=2, L=1)
s.nfet("mn_tail", "tail", "ib_reg", "vss", why="twelve units, 240 uA tail", W=24, L=1, nf=12)
s.nfet("mn_fb", "load", "fb", "tail", why="input pair, gm sets the gain at 1 MHz", W=72, L=0.5, nf=9)
s.nfet("mn_ref", "gate", "vref_reg", "tail", why="input pair, matched to mn_fb", W=72, L=0.5, nf=9)
s.pfet("mp_load", "load", "load", "vdd", why="wide, so the load node sits high and mn_fb stays saturated", W=160, L=0.5, nf=16)
s.pfet("mp_out", "gate", "load", "vdd", why="mirror load output, referred to vdd", W=160, L=0.5, nf=16)

# PASS DEVICE
# Half-micron length keeps gm/gds near 50 at 10 mA, which sets the rejection above the loop bandwidth.
s.pfet("mp_pass", "vosc", "gate", "vdd", why="saturated at 10 mA with 0.21 V across it at ss",
       W=16000, L=0.5, nf=1600)
for index in range(4):
    s.cap(f"cg_{index}", "vdd", "gate", why="gate follows vdd above the loop bandwidth", W=30, L=30)

# FEEDBACK DIVIDER
nodes = ["vosc"] + [f"divider_{index}" for index in range(1, TOP_UNITS + BOTTOM_UNITS)] + ["vss"]
nodes[TOP_UNITS] = "fb"
for index in range(TOP_UNITS + BOTTOM_UNITS):
    s.res(f"rd_{index}", nodes[index], nodes[index + 1], why="1.8 kohm divider unit", W=1.41, L=6.7)
for index in range(3):
    s.cap(f"cff_{index}", "vosc", "fb", why="phase lead across the upper divider, 5.4 pF", W=30, L=30)

# OUTPUT CAPACITOR
# Most of the output capacitance sits behind 26 ohm, whose zero near 6 MHz keeps the phase
# margin at 2 mA. The nfet capacitors go under the MIM units in layout and supply most of the
# 1 nF that holds the output impedance down at 20 MHz.
for index in range(DIRECT_CAPS):
    s.cap(f"cout_{index}", "vosc", "vss", why="direct output capacitor unit, 1.8 pF", W=30, L=30)
for index in range(DAMPING_RESISTORS):
    s.res(f"rdamp_{index}", "vosc", "damp", why="five in parallel, 26 ohm", W=5.73, L=1)
for index in range(DAMPED_CAPS):
    s.cap(f"cdamp_{index}", "damp", "vss", why="damped output capacitor unit, 1.8 pF", W=30, L=30)
s.nfet("mdamp", "vss", "damp", "vss", why="inverted nfet capacitor, 200 fingers of 20/20, about 0.7 nF",
       W=20 * DAMPED_MOS_FINGERS, L=20, nf=DAMPED_MOS_FINGERS)

# WIRE LOADS
s.wire("cw_gate", "gate", "100f", why="gate line along the pass array")
s.wire("cw_vosc", "vosc", "100f", why="vosc runs to the oscillator")
s.wire("cw_fb", "fb", "10f")

s.write(sys.argv[1] if len(sys.argv) > 1 else "cells", source="cells/draw/regulator.py")
