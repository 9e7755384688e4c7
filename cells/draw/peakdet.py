import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tools"))
from xsch import Schematic

s = Schematic("peakdet", [("tank_p", "in"), ("tank_n", "in"), ("ib_det", "in"), ("vdet", "out"),
                          ("vrep", "out"), ("vdd", "inout"), ("vss", "inout")])

# BIAS
s.nfet("MB", "ib_det", "ib_det", "vss", W=4, L=2, nf=2, why="diode for 20 uA from the bias cell, long L for matching")
s.nfet("MSD", "vdet", "ib_det", "vss", W=4, L=2, nf=2, why="detector sink, 20 uA, matched to MSR")
s.nfet("MSR", "vrep", "ib_det", "vss", W=4, L=2, nf=2, why="replica sink, 20 uA, matched to MSD")

# PEAK FOLLOWERS
s.nfet("MDP", "vdd", "tank_p", "vdet", W=20, L=0.15, nf=4, why="weak to moderate inversion at 10 uA mean, small tank load")
s.nfet("MDN", "vdd", "tank_n", "vdet", W=20, L=0.15, nf=4, why="weak to moderate inversion at 10 uA mean, small tank load")
for index in range(2):
    s.cap(f"CH{index}", "vdet", "vss", W=25, L=20,
          why="hold, 2 pF in all, 20 uA discharges 100 mV in 10 ns and ripple stays near 2 mV")

# COMMON-MODE REPLICA
s.res("RCP", "tank_p", "cm", W=0.35, L=50, why="about 50 kohm, negligible beside the tank loss")
s.res("RCN", "tank_n", "cm", W=0.35, L=50, why="matched to RCP so that cm is the tank common mode")
s.cap("CCM", "cm", "vss", W=10, L=10, why="0.2 pF, filters the second harmonic on the common mode")
s.nfet("MRP", "vdd", "cm", "vrep", W=20, L=0.15, nf=4, why="same device and current density as MDP")
s.nfet("MRN", "vdd", "cm", "vrep", W=20, L=0.15, nf=4, why="same device and current density as MDN")
for index in range(2):
    s.cap(f"CR{index}", "vrep", "vss", W=25, L=20, why="matches the hold capacitor so both settle alike")

# WIRE LOADS
s.wire("CWP", "tank_p", "10f", why="route from the tank to the detector")
s.wire("CWN", "tank_n", "10f", why="route from the tank to the detector")
s.wire("CWD", "vdet", "15f", why="route to the comparators")
s.wire("CWR", "vrep", "15f", why="route to the comparators")

s.write(sys.argv[1] if len(sys.argv) > 1 else "cells", source="cells/draw/peakdet.py")
