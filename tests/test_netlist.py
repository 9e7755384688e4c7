import pytest

from holm import netlist

FINGERS = """.subckt core a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=8 w=5 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=5 pd=12 as=7 ps=16 w=5 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=8 w=2.8 l=0.15
X3 a vss vss sky130_fd_pr__res_high_po_1p41 l=21.6
X4 a vss vss sky130_fd_pr__res_high_po_1p41 l=21.6
X5 a vss sky130_fd_pr__cap_mim_m3_1 l=22.3 w=22.3
X6 a vss sky130_fd_pr__cap_mim_m3_1 l=22.3 w=22.3
X7 a vss sky130_fd_pr__cap_mim_m3_1 l=22.3 w=22.3
C0 a vss 1.5f
.ends core""".splitlines()


def device(lines, name):
    return next(line for line in lines if line.split()[0] == name)


def fields(line):
    return dict(word.split("=") for word in line.split() if "=" in word)


def test_fingers_merged_with_their_junctions():
    merged = netlist.merge_lines(FINGERS)
    first = fields(device(merged, "X0"))
    assert first["m"] == "2"
    # node a holds 1 + 7 um2 and 4 + 16 um, node b holds 3 + 5 and 8 + 12
    assert device(merged, "X0").split()[1:4] == ["a", "g", "b"]
    assert float(first["ad"]) == pytest.approx(4.0)
    assert float(first["pd"]) == pytest.approx(10.0)
    assert float(first["as"]) == pytest.approx(4.0)
    assert float(first["ps"]) == pytest.approx(10.0)


def test_unequal_areas_in_both_orders():
    swapped = [FINGERS[0], FINGERS[2], FINGERS[1], FINGERS[-1]]
    first = fields(device(netlist.merge_lines(swapped), "X1"))
    assert float(first["ad"]) == pytest.approx(4.0) and float(first["ps"]) == pytest.approx(10.0)
    one_sided = [FINGERS[0], "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=2 pd=4 as=6 ps=8 w=5 l=0.15",
                 "X1 a g b vss sky130_fd_pr__nfet_01v8 ad=4 pd=4 as=2 ps=8 w=5 l=0.15", FINGERS[-1]]
    merged = fields(device(netlist.merge_lines(one_sided), "X0"))
    assert float(merged["ad"]) == pytest.approx(3.0) and float(merged["as"]) == pytest.approx(4.0)


def test_varactor_keeps_both_junctions():
    varactor = [FINGERS[0], "X0 v g v vss sky130_fd_pr__nfet_03v3_nvt ad=0.7 pd=5 as=392 ps=2.86k w=5 l=0.5",
                "X1 v g v vss sky130_fd_pr__nfet_03v3_nvt ad=0.7 pd=5 as=0 ps=0 w=5 l=0.5", FINGERS[-1]]
    merged = fields(device(netlist.merge_lines(varactor), "X0"))
    assert float(merged["ad"]) == pytest.approx(0.7) and float(merged["pd"]) == pytest.approx(5.0)
    assert float(merged["as"]) == pytest.approx(196.0) and float(merged["ps"]) == pytest.approx(1430.0)


def test_sizes_groups_resistors_and_parasitics():
    merged = netlist.merge_lines(FINGERS)
    assert "m" not in fields(device(merged, "X2"))
    assert fields(device(merged, "X5"))["m"] == "3"
    assert "X6" not in " ".join(merged)
    # the kit's resistors ignore m, so each stays
    assert sum(line.split()[0] in ("X3", "X4") for line in merged) == 2
    assert "C0 a vss 1.5f" in merged


def test_count_kept():
    merged = netlist.merge_lines(FINGERS)
    count = 0
    for line in merged:
        if line.startswith("X"):
            count += int(fields(line).get("m", 1))
    assert count == 8


def test_suffixes():
    assert netlist.number("2.86176k") == pytest.approx(2861.76)
    assert netlist.number("3meg") == pytest.approx(3e6)
    assert netlist.number("4m") == pytest.approx(4e-3)


@pytest.mark.parametrize("lines", [
    [FINGERS[0], "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 w=5 l=0.15", FINGERS[-1]],
    [FINGERS[0], "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1x pd=4 as=3 ps=8 w=5 l=0.15", FINGERS[-1]],
    [FINGERS[0], "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=8 w=5 l=0.15 m=2", FINGERS[-1]],
    FINGERS[:-1],
    ["X0 a", ".ends core"],
])
def test_garbled_input_fails(lines):
    with pytest.raises(netlist.NetlistError):
        netlist.merge_lines(lines)
