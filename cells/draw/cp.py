import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tools"))
from xsch import Schematic

PORTS = [("up", "in"), ("upb", "in"), ("dn", "in"), ("dnb", "in"),
         ("trim4", "in"), ("trim3", "in"), ("trim2", "in"), ("trim1", "in"), ("trim0", "in"),
         ("hold1", "in"), ("hold0", "in"), ("vmid", "in"), ("vcal_lo", "in"), ("vcal_hi", "in"),
         ("icp", "inout"), ("ib_amp", "inout"), ("vtune", "inout"), ("vdd", "inout"), ("vss", "inout")]
s = Schematic("cp", PORTS)

RATIO = 32                      # output current over the reference branch
STEP = 1.0284                   # trim step, 0.65 to 1.55 over 31 codes
ICP_DIODE = 50.0                # um of 1 um long NMOS, switched segment excluded
DAC_BASE = 32                   # fixed DAC units, one unit a 2 um of 1 um long NMOS
PMOS_UNIT = 48.0                # um of 1 um long PMOS, one reference unit


def inverter(name, a, y, wn=0.5, wp=1.0, why="logic"):
    s.nfet(f"MN{name}", y, a, "vss", W=wn, L=0.15, why=why)
    s.pfet(f"MP{name}", y, a, "vdd", W=wp, L=0.15, why=why)


def nand(name, a, b, y, wn=1.0, wp=1.0, why="logic"):
    s.nfet(f"MN{name}a", y, a, f"{name.lower()}_n", W=wn, L=0.15, why=why)
    s.nfet(f"MN{name}b", f"{name.lower()}_n", b, "vss", W=wn, L=0.15, why=why)
    s.pfet(f"MP{name}a", y, a, "vdd", W=wp, L=0.15, why=why)
    s.pfet(f"MP{name}b", y, b, "vdd", W=wp, L=0.15, why=why)


def nor(name, a, b, y, wn=0.5, wp=2.0, why="logic"):
    s.nfet(f"MN{name}a", y, a, "vss", W=wn, L=0.15, why=why)
    s.nfet(f"MN{name}b", y, b, "vss", W=wn, L=0.15, why=why)
    s.pfet(f"MP{name}a", y, a, f"{name.lower()}_p", W=wp, L=0.15, why=why)
    s.pfet(f"MP{name}b", f"{name.lower()}_p", b, "vdd", W=wp, L=0.15, why=why)


def gate(name, a, b, on, on_b, wn=1.0, wp=2.0, why="transmission gate"):
    s.nfet(f"MN{name}", a, on, b, W=wn, L=0.15, why=why)
    s.pfet(f"MP{name}", a, on_b, b, W=wp, L=0.15, why=why)


# HOLD DECODE
inverter("H1", "hold1", "hold1b")
inverter("H0", "hold0", "hold0b")
nor("RUN", "hold1", "hold0", "run")
inverter("HLD", "run", "hld")
nor("SMID", "hold1", "hold0b", "s_mid")
nor("SLO", "hold1b", "hold0", "s_lo")
nor("SHI", "hold1b", "hold0b", "s_hi")
inverter("MIDB", "s_mid", "s_midb")
inverter("LOB", "s_lo", "s_lob")
inverter("HIB", "s_hi", "s_hib")

# SWITCH DRIVERS
# Each switch is driven from the input polarity that needs one gate stage,
# then two inverters, so the four gates move together. The four chains are
# the same, and a MOS load on each NMOS switch gate makes up its smaller
# capacitance, so up, upb, dn and dnb see equal loads and equal delays.
# The down switch's predriver has a weaker pull-down, which delays the start
# of the down current by the few picoseconds that zero the static offset.
# Hold parks both currents on vrep.
nand("GUV", "up", "run", "uv1", wn=3, wp=3.75, why="up switch on, one stage from up")
nor("GUR", "upb", "hld", "ur1", wn=1.5, wp=7.5, why="up dump switch off, one stage from upb")
nor("GDV", "dnb", "hld", "dv1", wn=1.5, wp=7.5, why="down switch on, one stage from dnb")
nand("GDR", "dn", "run", "dr1", wn=3, wp=3.75, why="down dump switch off, one stage from dn")
for stage, net, gate_net, predriver_n in (("UV", "uv", "gup_vt", 6), ("UR", "ur", "gup_rep", 6),
                                          ("DV", "dv", "gdn_vt", 4.5), ("DR", "dr", "gdn_rep", 6)):
    inverter(f"{stage}2", f"{net}1", f"{net}2", wn=predriver_n, wp=12, why="switch predriver")
    # the gates move in about 30 ps, because a slower edge leaves a switch
    # partly on for a time that depends on vtune
    inverter(f"{stage}3", f"{net}2", gate_net, wn=24, wp=48, why="drives 210 fF of switch gate")
s.nfet("MLdv", "vss", "gdn_vt", "vss", W=17, L=1, why="MOS load, equals the PMOS switch gate")
s.nfet("MLdr", "vss", "gdn_rep", "vss", W=17, L=1, why="MOS load, equals the PMOS switch gate")

# TRIM
# The code is geometric in three parts. Bits 0 to 2 add DAC units to 32,
# which is close to geometric over a factor of 1.22. Bit 3 removes a
# segment of the icp diode (times STEP**8) and bit 4 one of the PMOS
# reference diode (times STEP**16), so those two multiply exactly. Their
# widths are trimmed by 2 % and 1 % for the switch drops.
inverter("TRIM3", "trim3", "trim3b")
s.nfet("MNicp", "icp", "icp", "vss", W=ICP_DIODE, L=1, nf=25, why="icp diode")
s.nfet("MNicps", "icps", "icp", "vss", W=round(1.02 * ICP_DIODE * (STEP ** 8 - 1), 2), L=1, nf=6,
       why="icp diode segment, off when trim3 is set")
s.nfet("MSicps", "icp", "trim3b", "icps", W=2, L=0.15, why="segment switch")
s.nfet("MNtb", "tb", "icp", "vss", W=2 * DAC_BASE, L=1, nf=DAC_BASE, why="32 fixed DAC units")
s.nfet("MStb", "vbp", "vdd", "tb", W=4, L=0.15, why="always-on, matches the bit switches")
for bit in range(3):
    units = 2 ** bit
    s.nfet(f"MNt{bit}", f"t{bit}", "icp", "vss", W=2 * units, L=1, nf=units,
           why=f"trim bit {bit}, {units} DAC units")
    s.nfet(f"MSt{bit}", "vbp", f"trim{bit}", f"t{bit}", W=0.5 * units, L=0.15, why="bit switch")

# PMOS REFERENCE
s.pfet("MPref", "pr1", "vbp", "vdd", W=PMOS_UNIT, L=1, why="one unit of the up source")
s.pfet("MPrefc", "vbp", "vcasp", "pr1", W=PMOS_UNIT, L=0.3, why="low-voltage cascode, matches the up source's drain")
segment = round(1.01 * PMOS_UNIT * (STEP ** 16 - 1), 2)
s.pfet("MPrefs", "prs1", "vbp", "vdd", W=segment, L=1, why="reference segment, off when trim4 is set")
s.pfet("MPrefsc", "prs2", "vcasp", "prs1", W=segment, L=0.3, why="cascode of the segment")
s.pfet("MSrefs", "vbp", "trim4", "prs2", W=8, L=0.15, why="segment switch")

# NMOS REFERENCE
s.pfet("MPcp", "pc1", "vbp", "vdd", W=PMOS_UNIT, L=1, why="copies the reference into the down side")
s.pfet("MPcpc", "vbn", "vcasp", "pc1", W=PMOS_UNIT, L=0.3, why="cascode")
s.nfet("MNref", "nr1", "vbn", "vss", W=16, L=1, why="one unit of the down sink")
s.nfet("MNrefc", "vbn", "vcasn", "nr1", W=8, L=0.3, why="low-voltage cascode, matches the down sink's drain")

# CASCODE BIAS
s.pfet("MPcn", "pc2", "vbp", "vdd", W=PMOS_UNIT, L=1, why="feeds the NMOS cascode bias")
s.pfet("MPcnc", "vcasn", "vcasp", "pc2", W=PMOS_UNIT, L=0.3, why="cascode")
s.nfet("MNcasn", "vcasn", "vcasn", "vss", W=2, L=1, why="sets 0.2 V across the NMOS sources")
s.nfet("MNcp", "vcasp", "icp", "vss", W=ICP_DIODE, L=1, nf=25, why="icp copy, keeps the PMOS cascode bias free of loops")
s.pfet("MPcasp", "vcasp", "vcasp", "vdd", W=8, L=0.5, why="sets 0.2 V across the PMOS sources")

# UP SOURCE
s.pfet("MPup", "pu1", "vbp", "vdd", W=PMOS_UNIT * RATIO, L=1, nf=RATIO, why="32 units, 800 uA nominal")
s.pfet("MPupc", "pu2", "vcasp", "pu1", W=PMOS_UNIT * RATIO, L=0.3, nf=RATIO, why="cascode, 32 units")
s.pfet("MSuv", "vtune", "gup_vt", "pu2", W=60, L=0.35, nf=6, kind="pfet_01v8_lvt",
       why="steering switch, low threshold so that it conducts with vtune at 0.4 V")
s.pfet("MSur", "vrep", "gup_rep", "pu2", W=60, L=0.35, nf=6, kind="pfet_01v8_lvt", why="dump switch, same as the steering switch")

# DOWN SINK
s.nfet("MNdn", "nd1", "vbn", "vss", W=16 * RATIO, L=1, nf=RATIO, why="32 units, 800 uA nominal")
s.nfet("MNdnc", "nd2", "vcasn", "nd1", W=8 * RATIO, L=0.3, nf=RATIO, why="cascode, 32 units")
s.nfet("MSdv", "vtune", "gdn_vt", "nd2", W=24, L=0.15, nf=3, kind="nfet_01v8_lvt", why="steering switch")
s.nfet("MSdr", "vrep", "gdn_rep", "nd2", W=24, L=0.15, nf=3, kind="nfet_01v8_lvt", why="dump switch, same as the steering switch")

# AMPLIFIER BIAS
s.nfet("MNib", "ib_amp", "ib_amp", "vss", W=4, L=1, why="ib_amp diode, 20 uA")
s.nfet("MNtn", "tn", "ib_amp", "vss", W=4, L=1, why="NMOS pair tail, 20 uA")
s.nfet("MNpb", "pbias", "ib_amp", "vss", W=4, L=1, why="feeds the PMOS tail diode")
s.pfet("MPpb", "pbias", "pbias", "vdd", W=8, L=1, why="PMOS tail diode")
s.pfet("MPtp", "tp", "pbias", "vdd", W=8, L=1, why="PMOS pair tail, 20 uA")

# AMPLIFIER INPUT
# Two pairs cover the 0.4 to 1.3 V window, NMOS at the top and PMOS at the
# bottom. Both fold into cascodes so that neither pair's drain limits the
# other's range and the mirror sees equal drain voltages.
s.nfet("MNi1", "f1", "vrep", "tn", W=10, L=0.5, kind="nfet_01v8_lvt", why="NMOS pair, feedback side")
s.nfet("MNi2", "f2", "ain", "tn", W=10, L=0.5, kind="nfet_01v8_lvt", why="NMOS pair, input side")
s.pfet("MPi1", "g1", "vrep", "tp", W=20, L=0.5, kind="pfet_01v8_lvt", why="PMOS pair, feedback side")
s.pfet("MPi2", "g2", "ain", "tp", W=20, L=0.5, kind="pfet_01v8_lvt", why="PMOS pair, input side")

# FOLDED CASCODE
s.pfet("MPs1", "f1", "pbias", "vdd", W=12, L=1, why="30 uA, more than the NMOS pair can take")
s.pfet("MPs2", "f2", "pbias", "vdd", W=12, L=1, why="30 uA, more than the NMOS pair can take")
s.pfet("MPc1", "m1", "vcasp", "f1", W=8, L=0.5, kind="pfet_01v8_lvt", why="cascode, low threshold leaves 0.4 V across the top source")
s.pfet("MPc2", "o1", "vcasp", "f2", W=8, L=0.5, kind="pfet_01v8_lvt", why="cascode, low threshold leaves 0.4 V across the top source")
s.nfet("MNc1", "m1", "vcasn", "g1", W=16, L=0.5, why="cascode, wide for 0.25 V on the mirror")
s.nfet("MNc2", "o1", "vcasn", "g2", W=16, L=0.5, why="cascode, wide for 0.25 V on the mirror")
s.nfet("MNs1", "g1", "m1", "vss", W=16, L=1, why="mirror, low-voltage cascode diode at m1")
s.nfet("MNs2", "g2", "m1", "vss", W=16, L=1, why="mirror")

# AMPLIFIER OUTPUT
s.pfet("MPo", "vrep", "o1", "vdd", W=40, L=1, nf=10, why="output stage, 100 uA at rest")
s.nfet("MNo", "vrep", "ib_amp", "vss", W=20, L=1, nf=5, why="output sink, 100 uA slews the filter")
s.cap("Cc", "vrep", "o1", W=16, L=16, why="Miller compensation, 0.5 pF")
s.cap("Crep", "vrep", "vss", W=22, L=22, why="1 pF, holds vrep through the switching edges")

# HOLD INPUT SELECT
gate("Ivt", "ain", "vtune", "run", "hld", why="follows vtune while pumping")
gate("Imid", "ain", "vmid", "s_mid", "s_midb", why="hold at vmid")
gate("Ilo", "ain", "vcal_lo", "s_lo", "s_lob", why="hold at vcal_lo")
gate("Ihi", "ain", "vcal_hi", "s_hi", "s_hib", why="hold at vcal_hi")
gate("Out", "vtune", "vrep", "hld", "run", wn=10, wp=20, why="connects the amplifier to vtune in hold")

# WIRE LOADS
s.wire("Cw_vtune", "vtune", "20f", why="vtune run to the filter")
s.wire("Cw_vrep", "vrep", "20f", why="vrep runs beside vtune")
s.wire("Cw_vbp", "vbp", "20f", why="gate line across the up source")
s.wire("Cw_vbn", "vbn", "15f", why="gate line across the down sink")
for net in ("gup_vt", "gup_rep", "gdn_vt", "gdn_rep"):
    s.wire(f"Cw_{net}", net, "5f", why="switch gate line")

s.write(sys.argv[1] if len(sys.argv) > 1 else "cells", source="cells/draw/cp.py")
