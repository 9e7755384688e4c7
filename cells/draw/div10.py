import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tools"))
from xsch import Schematic

N_WIDTH = 0.84
P_WIDTH = 1.68

s = Schematic("div10", [("clk1g", "in"), ("fb", "out"), ("phase4", "out"), ("phase3", "out"),
                        ("phase2", "out"), ("phase1", "out"), ("phase0", "out"),
                        ("vdd", "inout"), ("vss", "inout")])


def inverter(name, output, input, n_width, p_width, why):
    s.nfet(f"Mn_{name}", output, input, "vss", W=n_width, L=0.15, why=why)
    s.pfet(f"Mp_{name}", output, input, "vdd", W=p_width, L=0.15, why=why)


def flop_tail(index):
    """Precharged second stage, clocked output stage and the true-output inverter."""
    x, y, qb = f"x{index}", f"y{index}", f"qb{index}"
    s.pfet(f"Mp_pre{index}", y, "clk1g", "vdd", W=P_WIDTH, L=0.15, why="precharge in the low phase")
    s.nfet(f"Mn_eval{index}", y, x, f"stack{index}", W=N_WIDTH, L=0.15, why="evaluates within 150 ps")
    s.nfet(f"Mn_foot{index}", f"stack{index}", "clk1g", "vss", W=N_WIDTH, L=0.15, why="as Mn_eval")
    s.pfet(f"Mp_out{index}", qb, y, "vdd", W=P_WIDTH, L=0.15, why="drives three gates")
    s.nfet(f"Mn_out{index}", qb, y, f"drop{index}", W=N_WIDTH, L=0.15, why="drives three gates")
    s.nfet(f"Mn_hold{index}", f"drop{index}", "clk1g", "vss", W=N_WIDTH, L=0.15, why="as Mn_out")
    inverter(f"q{index}", f"q{index}", qb, 0.65, 1.3, "drives the next flop's input")


# CORRECTED FIRST FLOP
# The first flop takes d = qb4 and (q0 or qb3) in place of qb4. The legal sequence is
# unchanged, and every illegal state returns to it within ten clocks.
s.pfet("Mp_in0a", "up0", "qb4", "vdd", W=P_WIDTH, L=0.15, why="parallel branch of the pull-up")
s.pfet("Mp_in0b", "series0", "q0", "vdd", W=2 * P_WIDTH, L=0.15, why="two in series, doubled")
s.pfet("Mp_in0c", "up0", "qb3", "series0", W=2 * P_WIDTH, L=0.15, why="two in series, doubled")
s.pfet("Mp_clk0", "x0", "clk1g", "up0", W=2 * P_WIDTH, L=0.15, why="in series with the network")
s.nfet("Mn_in0a", "x0", "qb4", "down0", W=2 * N_WIDTH, L=0.15, why="two in series, doubled")
s.nfet("Mn_in0b", "down0", "q0", "vss", W=2 * N_WIDTH, L=0.15, why="two in series, doubled")
s.nfet("Mn_in0c", "down0", "qb3", "vss", W=2 * N_WIDTH, L=0.15, why="two in series, doubled")
flop_tail(0)

# SHIFT FLOPS
for index in range(1, 5):
    s.pfet(f"Mp_in{index}", f"up{index}", f"q{index - 1}", "vdd", W=P_WIDTH, L=0.15,
           why="input stage, transparent in the low phase")
    s.pfet(f"Mp_clk{index}", f"x{index}", "clk1g", f"up{index}", W=P_WIDTH, L=0.15,
           why="input stage, transparent in the low phase")
    s.nfet(f"Mn_in{index}", f"x{index}", f"q{index - 1}", "vss", W=N_WIDTH, L=0.15,
           why="input stage, transparent in the low phase")
    flop_tail(index)

# OUTPUT BUFFERS
for index in range(5):
    inverter(f"phase{index}", f"phase{index}", f"qb{index}", 0.42, 0.84, "light load to the logic")
inverter("fb", "fb", "qb0", 2, 5, "20 fF of detector input in 40 ps")

# WIRING
s.wire("Cwire_fb", "fb", 5e-15, why="run to the detector")
for index in range(5):
    s.wire(f"Cwire_phase{index}", f"phase{index}", 5e-15, why="run to the logic")

s.write(sys.argv[1] if len(sys.argv) > 1 else "cells", source="cells/draw/div10.py")
