import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tools"))
from xsch import Schematic

TAIL_UNITS = 6
CLOCK_WIDTH = 6
TRACK_WIDTH = 2
HOLD_WIDTH = 4
LOAD_LENGTH = 7
LOAD_WHY = "3.8 k, 0.46 V swing per side"

s = Schematic("div2", [("tank_p", "in"), ("tank_n", "in"), ("ib_div2", "in"), ("d2_p", "out"),
                       ("d2_n", "out"), ("vdd", "inout"), ("vss", "inout")])

# BIAS
s.nfet("Mdiode", "ib_div2", "ib_div2", "vss", W=2, L=0.5,
       why="mirror unit, 20 uA at 2/0.5")
s.res("Rtop", "vdd", "clk_cm", W=0.35, L=30, kind="res_xhigh_po",
      why="221 k, clock common mode at 0.69 vdd, 2.5 uA")
s.res("Rbottom", "clk_cm", "vss", W=0.35, L=68, kind="res_xhigh_po",
      why="tail keeps 0.3 V at ss under the clock pair")

# INPUT COUPLING
# The tank sits at 1.5 V, which would leave the clock pair no drain-source voltage under
# the latch pairs, so the clock is coupled through MIM capacitors and rebiased.
s.cap("Ccouple_p", "tank_p", "clk_p", W=7, L=7,
      why="about 100 fF against 16 fF of gate, 0.85 of the swing reaches the pair")
s.cap("Ccouple_n", "tank_n", "clk_n", W=7, L=7, why="as Ccouple_p")
s.res("Rclock_p", "clk_cm", "clk_p", W=0.35, L=10, kind="res_xhigh_po",
      why="74 k, high-pass corner near 20 MHz")
s.res("Rclock_n", "clk_cm", "clk_n", W=0.35, L=10, kind="res_xhigh_po", why="as Rclock_p")

# LATCHES
def latch(tag, clock_track, clock_hold, input_p, input_n, output_p, output_n, load_n_length):
    tail, track, hold = f"tail_{tag}", f"track_{tag}", f"hold_{tag}"
    s.nfet(f"Mtail_{tag}", tail, "ib_div2", "vss", W=2 * TAIL_UNITS, L=0.5, nf=TAIL_UNITS,
           why=f"{TAIL_UNITS} units, {20 * TAIL_UNITS} uA")
    s.nfet(f"Mclock_{tag}p", track, clock_track, tail, W=CLOCK_WIDTH, L=0.15,
           why="low overdrive, steers the tail on a small clock")
    s.nfet(f"Mclock_{tag}n", hold, clock_hold, tail, W=CLOCK_WIDTH, L=0.15, why="as the other clock device")
    s.nfet(f"Mtrack_{tag}p", output_n, input_p, track, W=TRACK_WIDTH, L=0.15, why="gm for the track phase")
    s.nfet(f"Mtrack_{tag}n", output_p, input_n, track, W=TRACK_WIDTH, L=0.15, why="gm for the track phase")
    s.nfet(f"Mhold_{tag}p", output_n, output_p, hold, W=HOLD_WIDTH, L=0.15,
           why="strong hold, slows the free-running rate toward the input")
    s.nfet(f"Mhold_{tag}n", output_p, output_n, hold, W=HOLD_WIDTH, L=0.15, why="as the other hold device")
    s.res(f"Rload_{tag}p", "vdd", output_p, W=0.69, L=LOAD_LENGTH, why=LOAD_WHY)
    s.res(f"Rload_{tag}n", "vdd", output_n, W=0.69, L=load_n_length, why=LOAD_WHY)


latch("m", "clk_p", "clk_n", "d2_n", "d2_p", "master_p", "master_n", LOAD_LENGTH)

# A balanced latch pair is an equilibrium that a noiseless simulator never leaves, so
# one slave load is made 2 % longer to start the division.
latch("s", "clk_n", "clk_p", "master_p", "master_n", "d2_p", "d2_n", round(1.02 * LOAD_LENGTH, 2))

# WIRING
s.wire("Cwire_clk_p", "clk_p", 3e-15, why="clock to both latches")
s.wire("Cwire_clk_n", "clk_n", 3e-15, why="clock to both latches")
s.wire("Cwire_tank_p", "tank_p", 5e-15, why="run from the tank")
s.wire("Cwire_tank_n", "tank_n", 5e-15, why="run from the tank")
s.wire("Cwire_master_p", "master_p", 2e-15)
s.wire("Cwire_master_n", "master_n", 2e-15)
s.wire("Cwire_d2_p", "d2_p", 4e-15, why="feedback and run to the converter")
s.wire("Cwire_d2_n", "d2_n", 4e-15, why="feedback and run to the converter")

s.write(sys.argv[1] if len(sys.argv) > 1 else "cells", source="cells/draw/div2.py")
