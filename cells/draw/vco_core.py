import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tools"))
from xsch import Schematic

PORTS = [("tank_p", "inout"), ("tank_n", "inout"), ("vosc", "inout"), ("vtune", "in"),
         ("band2", "in"), ("band1", "in"), ("band0", "in"),
         ("code5", "in"), ("code4", "in"), ("code3", "in"), ("code2", "in"), ("code1", "in"),
         ("code0", "in"), ("vss", "inout")]

SHEET = 359.3          # res_high_po ohm per square, fitted at tt
WIDTH_BIAS = 0.0125    # um added to the drawn width
SWITCH_RON_UM = 663.0  # nfet_01v8 on-resistance times width at 1.8 V gate, ohm um

MIM_UNIT = 11.77       # um, side of one bank unit
TAIL_UNIT = 3870.0    # ohm, conductance of code0
TAIL_FIXED = TAIL_UNIT / 20.75


def poly_length(ohms, width):
    return round(ohms * (width + WIDTH_BIAS) / SHEET, 2)


s = Schematic("vco_core", PORTS)

# CROSS-COUPLED PAIR
for name, drain, gate in (("M1", "tank_p", "tank_n"), ("M2", "tank_n", "tank_p")):
    s.nfet(name, drain, gate, "tail", W=40, L=0.15, nf=8,
           why="gm of 25 mS at 1.25 mA starts the tank at code 0, full switching at 8 mA")
s.wire("CW1", "tail", "20f", why="pair sources to the tail array")

# VARACTORS
for name, gate in (("MV1", "tank_p"), ("MV2", "tank_n")):
    s.nfet(name, "vtune", gate, "vtune", W=152, L=0.5, nf=38,
           why="0.46 pF small-signal swing per side over the window, step centred near vmid by the 1.5 V tank bias")
s.wire("CW2", "vtune", "15f", why="vtune routing across both varactors")

# FIXED TANK CAPACITANCE
# Inversion MOS capacitors, not MIM, hold the fixed share of the tank. MIM
# moves +-12 % over corners and MOS gate capacitance about +-1.3 %, so this
# holds the corner shift of the bands to about +-2.5 %.
for name, gate in (("MF1", "tank_p"), ("MF2", "tank_n")):
    s.nfet(name, "vss", gate, "vss", W=1240, L=0.5, nf=248,
           why="5.6 pF per side at Vgs 1.5 V, Q near 170 at 2 GHz, sets band 4 at vmid to 2.000 GHz")

# BAND BANK
# Bit i switches 2^i units per side. The bottom plates are pulled up to vosc
# through res_xhigh_po so that an off switch has its junctions reverse biased.
for bit in range(3):
    count = 2 ** bit
    width = 50 * count
    left, right = f"bank{bit}_p", f"bank{bit}_n"
    for unit in range(count):
        s.cap(f"CB{bit}P{unit}", "tank_p", left, W=MIM_UNIT, L=MIM_UNIT,
              why="bank unit, 2.2 % band step at band 0, half the varactor swing for band overlap")
        s.cap(f"CB{bit}N{unit}", "tank_n", right, W=MIM_UNIT, L=MIM_UNIT,
              why="bank unit, 2.2 % band step at band 0, half the varactor swing for band overlap")
    s.nfet(f"MB{bit}", left, f"band{bit}", right, W=width, L=0.15, nf=width // 5,
           why=f"series switch across {2 * count} units, Q above 40 at 2 GHz")
    for side, net in (("P", left), ("N", right)):
        s.nfet(f"MD{bit}{side}", net, f"band{bit}", "vss", W=1, L=0.15,
               why="pulls the bottom plate to vss when the bit is on")
        s.res(f"RU{bit}{side}", "vosc", net, W=0.35, L=27, kind="res_xhigh_po",
              why="200 kohm off-state bias, 7.5 uA when on")

# TAIL ARRAY
s.res("RT", "tail", "vss", W=5.73, L=poly_length(TAIL_FIXED, 5.73),
      why="20.75 code steps of fixed conductance: 0.4 V reachable at ff, 0.8 V at ss")
for bit in range(6):
    branch = TAIL_UNIT / 2 ** bit
    switch = 1.5 * 2 ** bit
    ron = SWITCH_RON_UM / switch
    width = 5.73 if bit >= 3 else 1.41
    s.res(f"RC{bit}", "tail", f"leg{bit}", W=width, L=poly_length(branch - ron, width),
          why=f"code{bit} branch of {2 ** bit} steps less its switch")
    s.nfet(f"MC{bit}", f"leg{bit}", f"code{bit}", "vss", W=switch, L=0.15,
           nf=max(1, int(switch // 6)), why="on-resistance 4 % of its branch, scaled with it")

s.write(sys.argv[1] if len(sys.argv) > 1 else "cells", source="cells/draw/vco_core.py")
