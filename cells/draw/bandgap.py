import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tools"))
from xsch import Schematic

s = Schematic("bandgap", [("vbg", "out"), ("iptat", "out"), ("vdd", "inout"), ("vss", "inout")])

# PMOS MIRROR
mirror = dict(W=40, L=2, nf=4)
s.pfet("mp1", "emitter1", "gate", "vdd", why="10 uA into Q1, long for matching", **mirror)
s.pfet("mp2", "top2", "gate", "vdd", why="10 uA into R1 and Q2", **mirror)
s.pfet("mp3", "vbg", "gate", "vdd", why="10 uA into R2 and Q3", **mirror)
s.pfet("mp4", "iptat", "gate", "vdd", why="PTAT output, 10 uA", **mirror)
s.cap("cc", "vdd", "gate", why="dominant pole on the mirror gate, 1.8 pF", W=30, L=30)

# BIPOLARS
s.pnp("q1", "vss", "vss", "emitter1", why="unit emitter")
s.res("r1", "top2", "emitter2", why="Vt ln 8 over 10 uA, 5.4 kohm", W=1.41, L=22.9)
for index in range(8):
    s.pnp(f"q2_{index}", "vss", "vss", "emitter2", why="eight units for the 1:8 ratio")
s.res("r2", "vbg", "emitter3", why="48.5 kohm, set for the flattest vbg from -40 to 85 C", W=1.41, L=214)
s.pnp("q3", "vss", "vss", "emitter3", why="unit emitter")

# ERROR AMPLIFIER
# The PMOS mirror load puts the output on a vdd-referred node, so the mirror gate follows the
# supply. The tail is fed from a resistor, not from the core mirror, because a self-biased tail
# latched into a second high-current state.
s.res("rb", "vdd", "bias_n", kind="res_xhigh_po", why="4.4 uA from the supply", W=0.35, L=33)
s.nfet("mn_bias", "bias_n", "bias_n", "vss", why="tail bias diode", W=4, L=2)
s.nfet("ma_tail", "tail", "bias_n", "vss", why="4.4 uA tail", W=4, L=2)
s.nfet("ma1", "load", "top2", "tail", kind="nfet_01v8_lvt", why="low threshold, inputs near 0.7 V", W=8, L=1)
s.nfet("ma2", "gate", "emitter1", "tail", kind="nfet_01v8_lvt", why="matched to ma1", W=8, L=1)
s.pfet("mp_load", "load", "load", "vdd", why="mirror load diode", W=4, L=2)
s.pfet("mp_out", "gate", "load", "vdd", why="mirror load output", W=4, L=2)

# START-UP
# A weak pull-up holds the kick node high until vbg rises, and the kick device pulls the mirror gate down.
s.pfet("ms1", "kick", "vss", "vdd", why="weak pull-up, well under 1 uA", W=0.42, L=20)
s.nfet("ms2", "kick", "vbg", "vss", why="releases the kick once vbg is up", W=2, L=1)
s.nfet("ms3", "gate", "kick", "vss", why="pulls the mirror gate low at power-up", W=0.42, L=1)

# WIRE LOADS
s.wire("cw1", "gate", "20f", why="mirror gate runs to four wide devices")
s.wire("cw2", "vbg", "20f", why="vbg leaves the cell")

s.write(sys.argv[1] if len(sys.argv) > 1 else "cells", source="cells/draw/bandgap.py")
