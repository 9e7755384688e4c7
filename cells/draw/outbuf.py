import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tools"))
from xsch import Schematic

s = Schematic("outbuf", [("tank_p", "in"), ("tank_n", "in"), ("ib_out", "in"), ("out_p", "out"),
                         ("out_n", "out"), ("vdd", "inout"), ("vss", "inout")])

# BIAS
s.nfet("Mdiode", "ib_out", "ib_out", "vss", W=2, L=0.5, why="mirror unit, 20 uA at 2/0.5")
s.nfet("Mtail", "tail", "ib_out", "vss", W=330, L=0.5, nf=165,
       why="165 fingers of the diode's 2 um, 3.3 mA")

# OUTPUT PAIR
# The pair is driven straight from the tank with no predriver, at the cost of about
# 43 fF per side on the tank.
s.nfet("Mpair_p", "out_n", "tank_p", "tail", W=24, L=0.15, nf=6,
       why="steers 3.3 mA on 0.35 V differential peak")
s.nfet("Mpair_n", "out_p", "tank_n", "tail", W=24, L=0.15, nf=6, why="as Mpair_p")
s.res("Rload_p", "vdd", "out_p", W=5.73, L=3.5, why="about 270 ohm, pole near 2.6 GHz with 230 fF")
s.res("Rload_n", "vdd", "out_n", W=5.73, L=3.5, why="as Rload_p")

# WIRING
s.wire("Cwire_tank_p", "tank_p", 5e-15, why="run from the tank")
s.wire("Cwire_tank_n", "tank_n", 5e-15, why="run from the tank")
s.wire("Cwire_tail", "tail", 5e-15)
s.wire("Cwire_out_p", "out_p", 10e-15, why="wide run to the pad side")
s.wire("Cwire_out_n", "out_n", 10e-15, why="wide run to the pad side")

s.write(sys.argv[1] if len(sys.argv) > 1 else "cells", source="cells/draw/outbuf.py")
