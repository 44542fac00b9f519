import pytest

from moorc import fingers

NETLIST = """* cell
.subckt cell a b g vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.58 ps=4.58 w=1 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.58 w=1 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X4 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 a g 1e-16
.ends cell
""".splitlines()


def devices(lines):
    return {line.split()[0]: line for line in lines if line.startswith("X")}


def test_parallel_fingers_become_one_device():
    merged, count, after = fingers.merge(NETLIST)
    assert (count, after) == (4, 2)
    found = devices(merged)
    # X1 is X0 turned round, so its drain and source areas are swapped before they are added
    assert found["X0"].split()[:6] == ["X0", "a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    assert "w=2 ad=0.58 as=1.16 pd=5.16 ps=9.16 l=0.15 nf=2" in found["X0"]
    assert found["X2"].endswith("l=0.5 nf=1")
    assert "X3" not in found
    assert "X4" in found and "Cw0 a g 1e-16" in merged


def test_unreadable_device_fails():
    with pytest.raises(fingers.NetlistError):
        fingers.merge(["X0 a g b vss sky130_fd_pr__nfet_01v8 w=1 l=abc"])
    with pytest.raises(fingers.NetlistError):
        fingers.merge(["X0 a g b vss sky130_fd_pr__nfet_01v8 w=1"])
