import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tools"))
from xsch import Schematic

PORTS = ["vbg", "iptat_in", "target3", "target2", "target1", "target0", "ref_fast",
         "icp", "ib_amp", "ib_div2", "ib_c2c", "ib_out", "ib_det", "ib_comp", "ib_reg",
         "iwin", "iptat", "vmid", "vcal_lo", "vcal_hi", "vref_reg", "vdd", "vss"]
INPUTS = {"vbg", "iptat_in", "target3", "target2", "target1", "target0", "ref_fast"}
UNIT_WIDTH = 6                      # one 1.25 uA finger of the bandgap-referenced mirror
OUTPUTS_20UA = ["ib_amp", "ib_div2", "ib_c2c", "ib_out", "ib_det", "ib_comp", "ib_reg"]

# Ladder taps in units from the bottom, for vbg at 1.232 V across 74 units
LADDER_UNITS = 74
TAPS = {36: "vcal_lo", 51: "vmid", 66: "vcal_hi", 74: "ladder_top"}

s = Schematic("bias", [(net, "in" if net in INPUTS else "inout" if net in ("vdd", "vss") else "out")
                       for net in PORTS])


def inverter(name, a, y):
    s.pfet(f"{name}_p", y, a, "vdd", why="minimum inverter", W=0.84, L=0.15)
    s.nfet(f"{name}_n", y, a, "vss", why="minimum inverter", W=0.42, L=0.15)


# CONSTANT-GM CORE
s.pfet("mp_gm_a", "gm_n", "gm_p", "vdd", why="20 uA core mirror", W=10, L=1, nf=2)
s.pfet("mp_gm_b", "gm_p", "gm_p", "vdd", why="20 uA core mirror diode", W=10, L=1, nf=2)
s.nfet("mn_gm_a", "gm_n", "gm_n", "vss", why="unit NMOS of the core", W=4, L=2)
s.nfet("mn_gm_b", "gm_p", "gm_n", "gm_s", why="four units for the 1:4 ratio", W=16, L=2, nf=4)
s.res("rs_gm", "gm_s", "vss", why="sets 20 uA with the 1:4 pair", W=1.41, L=24)
s.cap("cc_gm", "vdd", "gm_p", why="holds the mirror gate against supply steps", W=20, L=20)

# core start-up
s.pfet("ms_pull", "kick", "vss", "vdd", why="weak pull-up, well under 1 uA", W=0.42, L=20)
s.nfet("ms_sense", "kick", "gm_n", "vss", why="releases the kick once the core runs", W=2, L=1)
s.nfet("ms_kick", "gm_p", "kick", "vss", why="pulls the mirror gate low at power-up", W=0.42, L=1)

# 20 uA OUTPUTS
for net in OUTPUTS_20UA:
    s.pfet(f"mp_{net}", net, "gm_p", "vdd", why="20 uA copy of the core", W=10, L=1, nf=2)

# BANDGAP CURRENT AND LADDER
# The amplifier holds the ladder top at vbg, so every tap and the reference current follow vbg.
s.nfet("ma_tail", "amp_tail", "gm_n", "vss", why="5 uA tail from the core", W=1, L=2)
s.nfet("ma_top", "amp_load", "ladder_top", "amp_tail", why="slow pair, low gm for a stable loop", W=1, L=4)
s.nfet("ma_vbg", "ref_gate", "vbg", "amp_tail", why="matched to ma_top", W=1, L=4)
s.pfet("ma_load", "amp_load", "amp_load", "vdd", why="mirror load diode, same density as mp_ref", W=12, L=2)
s.pfet("ma_out", "ref_gate", "amp_load", "vdd", why="mirror load output", W=12, L=2)
s.cap("cc_ref_0", "vdd", "ref_gate", why="dominant pole of the ladder loop", W=30, L=30)
s.cap("cc_ref_1", "vdd", "ref_gate", why="dominant pole of the ladder loop", W=30, L=30)

s.pfet("mp_ref", "ladder_top", "ref_gate", "vdd", why="ten units, 12.5 uA into the ladder", W=10 * UNIT_WIDTH, L=2, nf=10)
for index in range(LADDER_UNITS):
    upper = TAPS.get(index + 1, f"ladder_{index + 1}")
    lower = "vss" if index == 0 else TAPS.get(index, f"ladder_{index}")
    s.res(f"rl_{index}", upper, lower, why="1.32 kohm ladder unit", W=1.41, L=4.61)

# pump reference
s.pfet("mp_icp", "icp", "ref_gate", "vdd", why="twenty units, 25 uA", W=20 * UNIT_WIDTH, L=2, nf=20)

# window current
s.pfet("mp_win_base", "iwin", "ref_gate", "vdd", why="eight units, 10 uA", W=8 * UNIT_WIDTH, L=2, nf=8)
for bit in range(4):
    fingers = 1 << bit
    s.pfet(f"mp_win_{bit}", f"win_{bit}", "ref_gate", "vdd", why=f"{fingers} units, binary weight",
           W=fingers * UNIT_WIDTH, L=2, nf=fingers)
    s.pfet(f"sw_win_{bit}", "iwin", f"target_b{bit}", f"win_{bit}", why="series switch, low drop", W=2, L=0.15)
    inverter(f"inv_target{bit}", f"target{bit}", f"target_b{bit}")

# PTAT COPY
s.nfet("mn_ptat_in", "iptat_in", "iptat_in", "vss", why="10 uA diode for the bandgap", W=4, L=2, nf=2)
s.nfet("mn_ptat", "ptat_p", "iptat_in", "vss", why="half, 5 uA", W=2, L=2)
s.pfet("mp_ptat_d", "ptat_p", "ptat_p", "vdd", why="5 uA mirror diode", W=4, L=2)
s.pfet("mp_ptat", "iptat", "ptat_p", "vdd", why="5 uA copy out", W=4, L=2)

# REGULATOR REFERENCE FILTER
for index in range(4):
    upper = "vbg" if index == 0 else f"filter_{index}"
    lower = "vref_reg" if index == 3 else f"filter_{index + 1}"
    s.res(f"rf_{index}", upper, lower, why="four in series, 1.04 Mohm in all", W=0.35, L=266)
for index in range(4):
    s.cap(f"cf_{index}", "vref_reg", "vss", why="four in parallel, 7.6 pF, pole at 20 kHz", W=30, L=30)

# bypass closed while ref_fast is high
inverter("inv_fast", "ref_fast", "fast_b")
s.nfet("sw_fast_n", "vbg", "ref_fast", "vref_reg", why="bypass, nfet half", W=2, L=0.15)
s.pfet("sw_fast_p", "vbg", "fast_b", "vref_reg", why="bypass, pfet half", W=4, L=0.15)

# WIRE LOADS
s.wire("cw_gm", "gm_p", "40f", why="core gate runs to nine PMOS")
s.wire("cw_ref", "ref_gate", "40f", why="reference gate runs to the pump and window mirrors")
s.wire("cw_iwin", "iwin", "20f")
for net in ["icp"] + OUTPUTS_20UA + ["vmid", "vcal_lo", "vcal_hi"]:
    s.wire(f"cw_{net}", net, "30f", why="leaves the cell for another block")

s.write(sys.argv[1] if len(sys.argv) > 1 else "cells", source="cells/draw/bias.py")
