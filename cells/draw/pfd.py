import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "tools"))
from xsch import Schematic

PORTS = ["ref", "fb", "pfd_en", "up", "upb", "dn", "dnb", "vdd", "vss"]
DIRECTIONS = ["in", "in", "in", "out", "out", "out", "out", "inout", "inout"]
s = Schematic("pfd", list(zip(PORTS, DIRECTIONS)))


def inverter(name, a, y, wn=1.0, wp=2.0, length=0.15, why="gate"):
    s.nfet(f"MN{name}", y, a, "vss", W=wn, L=length, why=why)
    s.pfet(f"MP{name}", y, a, "vdd", W=wp, L=length, why=why)


def flop(side, clock, node_a, node_b):
    # A is armed high only while the clock is low and reset is released,
    # so an edge that arrives during reset is not counted twice
    s.pfet(f"MPA1{side}", f"x{side}", "rst", "vdd", W=1.5, L=0.15, why="arming pull-up, in series with the clock")
    s.pfet(f"MPA2{side}", node_a, clock, f"x{side}", W=1.5, L=0.15, why="arming pull-up")
    s.nfet(f"MNA{side}", node_a, "rst", "vss", W=2, L=0.15, why="reset clears A fast")
    s.pfet(f"MPB{side}", node_b, node_a, "vdd", W=2.3, L=0.15, why="precharges B during reset, sets the end of the pulse")
    s.nfet(f"MNB1{side}", node_b, clock, f"y{side}", W=2, L=0.15, why="evaluates B on the clock edge")
    s.nfet(f"MNB2{side}", f"y{side}", node_a, "vss", W=2, L=0.15, why="evaluates B when armed")


def outputs(side, node_b, true, complement):
    # three inversions to the true output, two and a pass gate to the
    # complement, so both edges leave together
    inverter(f"T1{side}", node_b, f"t1{side}", why="output chain")
    inverter(f"T2{side}", f"t1{side}", f"t2{side}", why="output chain")
    inverter(f"T3{side}", f"t2{side}", true, wn=2, wp=4, why="drives the pump's switch drivers")
    inverter(f"C1{side}", node_b, f"c1{side}", wn=2, wp=4, why="complement chain, drives the pass gate")
    s.nfet(f"MNC2{side}", f"c2{side}", "vdd", f"c1{side}", W=2, L=0.15, why="always-on pass gate matches one inverter delay")
    s.pfet(f"MPC2{side}", f"c2{side}", "vss", f"c1{side}", W=4, L=0.15, why="always-on pass gate matches one inverter delay")
    inverter(f"C3{side}", f"c2{side}", complement, wn=2, wp=4, why="drives the pump's switch drivers")


# FLOPS
flop("u", "ref", "au", "bu")
flop("d", "fb", "ad", "bd")

# RESET
# rst = not((bu or bd) and pfd_en), high when both flops are set or the PFD
# is off. The OAI drives both flops directly, and its own delay with the
# flops' sets the pulse width.
s.nfet("MNR1", "rst", "bu", "rn", W=2, L=0.15, why="OAI pull-down")
s.nfet("MNR2", "rst", "bd", "rn", W=2, L=0.15, why="OAI pull-down")
s.nfet("MNR3", "rn", "pfd_en", "vss", W=4, L=0.15, why="OAI pull-down")
s.pfet("MPR1", "rp1", "bu", "vdd", W=3, L=0.15, why="OAI series pull-up, one of two mirrored stacks")
s.pfet("MPR2", "rst", "bd", "rp1", W=3, L=0.15, why="OAI series pull-up, one of two mirrored stacks")
s.pfet("MPR4", "rp2", "bd", "vdd", W=3, L=0.15, why="mirrored stack, so neither input is nearer the output")
s.pfet("MPR5", "rst", "bu", "rp2", W=3, L=0.15, why="mirrored stack, so neither input is nearer the output")
s.pfet("MPR3", "rst", "pfd_en", "vdd", W=3, L=0.15, why="OAI pull-up")

# OUTPUTS
outputs("u", "bu", "up", "upb")
outputs("d", "bd", "dn", "dnb")

s.wire("Cw_rst", "rst", "5f", why="reset runs to both flops")
for net in ("up", "upb", "dn", "dnb"):
    s.wire(f"Cw_{net}", net, "10f", why="run to the pump")

s.write(sys.argv[1] if len(sys.argv) > 1 else "cells", source="cells/draw/pfd.py")
