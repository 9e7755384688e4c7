import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tools"))
from xsch import Schematic

s = Schematic("c2c", [("d2_p", "in"), ("d2_n", "in"), ("ib_c2c", "in"), ("clk1g", "out"),
                      ("vdd", "inout"), ("vss", "inout")])

# PREAMPLIFIER
s.nfet("Mdiode", "ib_c2c", "ib_c2c", "vss", W=2, L=0.5, why="mirror unit, 20 uA at 2/0.5")
s.nfet("Mtail", "tail", "ib_c2c", "vss", W=16, L=0.5, nf=8, why="8 units, 160 uA")
s.nfet("Minput_p", "pre_n", "d2_p", "tail", W=3, L=0.15,
       why="switches 160 uA on the divider's 0.35 V or more")
s.nfet("Minput_n", "pre_p", "d2_n", "tail", W=3, L=0.15, why="as Minput_p")
s.res("Rload_p", "vdd", "pre_p", W=0.69, L=5.5,
      why="3.1 k, 0.5 V per side")
s.res("Rload_n", "vdd", "pre_n", W=0.69, L=5.5, why="as Rload_p")

# COUPLING
s.cap("Ccouple_p", "pre_p", "bias_p", W=5, L=5, why="50 fF, 0.8 of the swing reaches the inverter")
s.cap("Ccouple_n", "pre_n", "bias_n", W=5, L=5, why="as Ccouple_p")

# SELF-BIASED INVERTERS
# Each inverter is held at its own threshold by a high-value feedback resistor, so the
# following stages see a waveform centred on their own threshold at every corner.
s.nfet("Mself_np", "self_p", "bias_p", "vss", W=1, L=0.15, why="gain near 6 at threshold")
s.pfet("Mself_pp", "self_p", "bias_p", "vdd", W=2.5, L=0.15, why="threshold near vdd/2")
s.res("Rfeedback_p", "self_p", "bias_p", W=0.35, L=20, kind="res_xhigh_po",
      why="147 k, corner near 30 MHz with the Miller gain")
s.nfet("Mself_nn", "self_n", "bias_n", "vss", W=1, L=0.15, why="as Mself_np")
s.pfet("Mself_pn", "self_n", "bias_n", "vdd", W=2.5, L=0.15, why="as Mself_pp")
s.res("Rfeedback_n", "self_n", "bias_n", W=0.35, L=20, kind="res_xhigh_po", why="as Rfeedback_p")

# CROSS-COUPLED KEEPERS
s.nfet("Mkeep_np", "self_p", "self_n", "vss", W=0.42, L=0.3,
       why="weak, pulls the halves into antiphase without latching")
s.pfet("Mkeep_pp", "self_p", "self_n", "vdd", W=0.84, L=0.3, why="as Mkeep_np")
s.nfet("Mkeep_nn", "self_n", "self_p", "vss", W=0.42, L=0.3, why="as Mkeep_np")
s.pfet("Mkeep_pn", "self_n", "self_p", "vdd", W=0.84, L=0.3, why="as Mkeep_np")

# OUTPUT CHAIN
s.nfet("Mmid_np", "mid_p", "self_p", "vss", W=1, L=0.15, why="same ratio as the biased stage")
s.pfet("Mmid_pp", "mid_p", "self_p", "vdd", W=2.5, L=0.15, why="same ratio as the biased stage")
s.nfet("Mmid_nn", "mid_n", "self_n", "vss", W=1, L=0.15, why="dummy, equal load on both halves")
s.pfet("Mmid_pn", "mid_n", "self_n", "vdd", W=2.5, L=0.15, why="dummy, equal load on both halves")
s.nfet("Mout_n", "clk1g", "mid_p", "vss", W=4, L=0.15, why="drives 15 clock gates of the divider")
s.pfet("Mout_p", "clk1g", "mid_p", "vdd", W=12, L=0.15, nf=2,
       why="rise a little faster than fall, centres the duty cycle")

# WIRING
s.wire("Cwire_clk1g", "clk1g", 10e-15, why="clock spine through five flops")
s.wire("Cwire_pre_p", "pre_p", 2e-15)
s.wire("Cwire_pre_n", "pre_n", 2e-15)

s.write(sys.argv[1] if len(sys.argv) > 1 else "cells", source="cells/draw/c2c.py")
