import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tools"))
from xsch import Schematic

# LOOP TARGETS
# Crossover 2.5 MHz, zero at fc/4.5 and pole at 4 fc, from the vco bench at tt
# (Kvco 104.9 MHz/V, 0.76 pF on vtune), 800 uA and the PFD's measured gain of
# 1.11 (22.2 ps of pulse difference for 20 ps in).
ICP = 800e-6
KVCO = 104.9e6
PFD_GAIN = 1.11
VARACTOR_F = 0.76e-12
WIRE_F = 0.08e-12               # vtune wiring in this cell and at the top level
CROSSOVER = 2.5e6
R1_OHM = round(2 * math.pi * 20 * CROSSOVER / (ICP * PFD_GAIN * KVCO), -1)
C1_F = 1 / (2 * math.pi * R1_OHM * CROSSOVER / 4.5)
SERIES_F = 1 / (2 * math.pi * R1_OHM * 4 * CROSSOVER)
C2_F = SERIES_F * C1_F / (C1_F - SERIES_F) - VARACTOR_F - WIRE_F

# KIT CONSTANTS
RES_WIDTH = 1.41                # um
RES_SHEET = 317.39              # ohm/sq, res_high_po body
RES_ENDS = 310.0                # ohm, both contacts, fitted to the kit model at tt
RES_DW = -0.001
RES_DL = 0.247
CAP_AREA = 2.0e-15              # F/um^2, cap_mim_m3_1
CAP_PERIMETER = 0.19e-15        # F/um
CAP_SIDE_MAX = 30.0


def resistor_length(ohms):
    width = RES_WIDTH + RES_DW
    body = ohms - RES_ENDS
    return round(body * width / RES_SHEET - RES_DL, 2)


def cap_array(farads):
    largest = CAP_AREA * CAP_SIDE_MAX ** 2 + CAP_PERIMETER * 4 * CAP_SIDE_MAX
    count = math.ceil(farads / largest - 1e-9)
    unit = farads / count
    side = (-4 * CAP_PERIMETER + math.sqrt((4 * CAP_PERIMETER) ** 2 + 4 * CAP_AREA * unit)) / (2 * CAP_AREA)
    return count, round(side, 2)


s = Schematic("filter", [("vtune", "inout"), ("vss", "inout")])

length = resistor_length(R1_OHM)
s.res("R1", "vtune", "zero", b="vss", W=RES_WIDTH, L=length,
      why=f"R1 {R1_OHM / 1e3:g} kohm, wide so that the heads are a small share")

count, side = cap_array(C1_F)
for index in range(count):
    s.cap(f"C1_{index}", "zero", "vss", W=side, L=side,
          why=f"C1 {C1_F * 1e12:.3g} pF as {count} equal squares")

count, side = cap_array(C2_F)
for index in range(count):
    s.cap(f"C2_{index}", "vtune", "vss", W=side, L=side,
          why=f"C2 {C2_F * 1e12:.3g} pF, the varactor and wiring add {(VARACTOR_F + WIRE_F) * 1e12:.2g} pF")

s.wire("Cw_vtune", "vtune", "20f", why="vtune run from the pump to the oscillator")

s.write(sys.argv[1] if len(sys.argv) > 1 else "cells", source="cells/draw/filter.py")
