import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tools"))
from xsch import Schematic

s = Schematic("refbuf", [("ref_in", "in"), ("ref", "out"), ("vdd", "inout"), ("vss", "inout")])

# FIRST STAGE
s.nfet("MN1", "mid", "ref_in", "vss", W=1, L=0.15, why="small input load on the 50 ohm line")
s.pfet("MP1", "mid", "ref_in", "vdd", W=2.5, L=0.15, why="threshold near mid-supply")

# OUTPUT STAGE
s.nfet("MN2", "ref", "mid", "vss", W=2, L=0.15, why="drives the PFD flop inputs in about 40 ps")
s.pfet("MP2", "ref", "mid", "vdd", W=5, L=0.15, why="equal rise and fall")

s.wire("Cw_ref", "ref", "10f", why="run to the PFD")

s.write(sys.argv[1] if len(sys.argv) > 1 else "cells", source="cells/draw/refbuf.py")
