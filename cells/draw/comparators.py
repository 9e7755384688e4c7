import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tools"))
from xsch import Schematic

# window resistors, fitted on the detector transfer at tt (res_high_po, 1.41 um wide)
LOW_SEGMENT = 21.0          # um a segment, three segments from vrep to vth_lo
HIGH_SEGMENT = 4.0          # um, from vth_lo to vth_hi

s = Schematic("comparators", [("vdet", "in"), ("vrep", "in"), ("iwin", "in"), ("iptat", "in"),
                              ("ib_comp", "in"), ("amp_hi", "out"), ("amp_lo", "out"),
                              ("vdd", "inout"), ("vss", "inout")])

# INPUT DIODES
s.nfet("MWD", "iwin", "iwin", "vss", W=8, L=4, nf=4, why="iwin diode, 10 to 20 uA, long L to match the window mirrors")
s.nfet("MPD", "iptat", "iptat", "vss", W=16, L=4, nf=8, why="iptat diode, 8 units for the 5/8 copies")
s.nfet("MCD", "ib_comp", "ib_comp", "vss", W=4, L=2, nf=2, why="ib_comp diode, 20 uA")

# WINDOW CURRENTS
# The chain current enters at vth_hi and leaves through vrep, so the same net current is taken back
# out of vrep to avoid moving the replica follower's bias.
s.nfet("MWN1", "pwin", "iwin", "vss", W=8, L=4, nf=4, why="iwin copy for the PMOS mirror")
s.pfet("MWP", "pwin", "pwin", "vdd", W=16, L=4, nf=4, why="PMOS diode for iwin, long L for matching")
s.pfet("MWP2", "vth_hi", "pwin", "vdd", W=16, L=4, nf=4, why="iwin into the top of the window chain")
s.nfet("MWN2", "vrep", "iwin", "vss", W=8, L=4, nf=4, why="iwin back out of vrep")
s.nfet("MPN1", "vth_lo", "iptat", "vss", W=10, L=4, nf=5, why="5/8 of iptat out of vth_lo, the shortfall share")
s.nfet("MPN2", "pptat", "iptat", "vss", W=10, L=4, nf=5, why="5/8 of iptat for the PMOS mirror")
s.pfet("MPP", "pptat", "pptat", "vdd", W=8, L=4, nf=2, why="PMOS diode for the PTAT share")
s.pfet("MPP2", "vrep", "pptat", "vdd", W=8, L=4, nf=2, why="PTAT share back into vrep")

# WINDOW CHAIN
for index in range(3):
    upper = "vth_lo" if index == 2 else f"chain{index + 1}"
    lower = "vrep" if index == 0 else f"chain{index}"
    s.res(f"RL{index}", upper, lower, W=1.41, L=LOW_SEGMENT, why="lower offset, about 5 kohm a segment")
s.res("RH", "vth_hi", "vth_lo", W=1.41, L=HIGH_SEGMENT, why="window width, 3 % of the target, 7.5 % of the peak through the detector slope")


def comparator(tag, plus, minus, out):
    """Two-stage comparator, out asserted when plus is above minus."""
    tail, first, second = f"tail_{tag}", f"first_{tag}", f"second_{tag}"
    mirror = f"mirror_{tag}"
    s.nfet(f"MT_{tag}", tail, "ib_comp", "vss", W=4, L=2, nf=2, why="20 uA tail")
    s.nfet(f"MA_{tag}", mirror, plus, tail, W=60, L=2, nf=12, why="120 um2 input for under 0.6 mV sigma offset")
    s.nfet(f"MB_{tag}", first, minus, tail, W=60, L=2, nf=12, why="matched to the other input")
    s.pfet(f"ML_{tag}", mirror, mirror, "vdd", W=16, L=2, nf=4, kind="pfet_01v8_lvt", why="load diode, 0.2 V overdrive keeps the input pair saturated")
    s.pfet(f"MM_{tag}", first, mirror, "vdd", W=16, L=2, nf=4, kind="pfet_01v8_lvt", why="load mirror")
    s.pfet(f"MO_{tag}", second, first, "vdd", W=16, L=2, nf=4, kind="pfet_01v8_lvt", why="same as the load, so 10 uA balances the sink")
    s.nfet(f"MS_{tag}", second, "ib_comp", "vss", W=2, L=2, why="10 uA second-stage sink")
    s.pfet(f"MIP_{tag}", out, second, "vdd", W=2, L=0.15, why="output inverter")
    s.nfet(f"MIN_{tag}", out, second, "vss", W=1, L=0.15, why="output inverter")
    s.wire(f"CW_{tag}", out, "20f", why="route to the logic")


# COMPARATORS
comparator("hi", "vdet", "vth_hi", "amp_hi")
comparator("lo", "vth_lo", "vdet", "amp_lo")

# WIRE LOADS
s.wire("CWD", "vdet", "15f", why="vdet shared by both inputs")
s.wire("CWR", "vrep", "15f")

s.write(sys.argv[1] if len(sys.argv) > 1 else "cells", source="cells/draw/comparators.py")
