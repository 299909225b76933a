import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "layout" / "merge_fingers.py"
spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

NETLIST = """.subckt amp in out vdd vss
X0 out in tail vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=4u l=1u pre_layout=0
X1 tail in out vss sg13_lv_nmos ad=5p pd=6u as=7p ps=8u w=4u l=1u pre_layout=0
X2 out in tail vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=4u l=2u pre_layout=0
C0 out vss 1e-15
X3 out vss cap_cmim l=10u w=10u
.ends amp""".splitlines()


def sizes(line):
    return {key: merge_fingers.number(value) for key, value in (word.split("=") for word in line.split()[6:])
            if key != "pre_layout"}


def test_parallel_fingers_merge_with_their_areas():
    merged = merge_fingers.merge(NETLIST)
    devices = [line for line in merged if line.startswith("X") and "sg13_lv_nmos" in line]
    assert len(devices) == 2
    first = sizes(devices[0])
    assert devices[0].split()[1:4] == ["out", "in", "tail"]
    assert first["w"] == pytest.approx(8e-6)
    assert first["ng"] == 2
    # the second finger is drawn the other way round, so its source is out
    assert first["ad"] == pytest.approx(1e-12 + 7e-12)
    assert first["as"] == pytest.approx(3e-12 + 5e-12)
    assert first["pd"] == pytest.approx(2e-6 + 8e-6)
    assert sizes(devices[1])["l"] == pytest.approx(2e-6)
    assert "C0 out vss 1e-15" in merged
    assert "X3 out vss cap_cmim l=10u w=10u" in merged


def test_order_of_fingers_does_not_matter():
    swapped = [NETLIST[0], NETLIST[2], NETLIST[1]] + NETLIST[3:]
    device = next(line for line in merge_fingers.merge(swapped) if "l=1u" in line)
    assert device.split()[1:4] == ["tail", "in", "out"]
    assert sizes(device)["as"] == pytest.approx(8e-12)
    assert sizes(device)["w"] == pytest.approx(8e-6)


def test_device_without_width_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 out in tail vss sg13_lv_nmos l=1u"])


def test_device_of_several_fingers_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 out in tail vss sg13_lv_nmos w=8u l=1u ng=2"])
