"""Merging Magic's finger-by-finger MOS into one device of ng fingers."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout/merge_fingers.py")
mf = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mf)

CASE = (ROOT / "tests/cases/fingers.spice").read_text().splitlines()


def device(lines, name):
    words = next(line for line in lines if line.startswith(name + " ")).split()
    return words[1:6], dict(word.split("=") for word in words[6:])


def test_three_fingers_become_one_device():
    # X0..X2 share gate g and nets a, b: w 30u, ng 3; X1 is drawn b to a,
    # so its as (4p) and ps (40u) go to the drain side: ad 1 + 4 + 5 = 10p,
    # as 2 + 3 + 6 = 11p, pd 10 + 40 + 50 = 100u, ps 20 + 30 + 60 = 110u
    merged, fingers, devices = mf.merge(CASE)
    assert (fingers, devices) == (4, 2)
    nets, params = device(merged, "X0")
    assert nets == ["a", "g", "b", "vdd", "sg13_lv_pmos"]
    assert (params["w"], params["l"], params["ng"]) == ("30u", "1u", "3")
    assert (params["ad"], params["as"], params["pd"], params["ps"]) == ("10p", "11p", "100u", "110u")


def test_another_gate_and_other_lines_stay():
    merged, _, _ = mf.merge(CASE)
    nets, params = device(merged, "X3")
    assert nets[1] == "h" and params["ng"] == "1" and params["w"] == "10u"
    assert "Cw0 a g 1.5e-15" in merged
    assert "X4 a vss cap_cmim l=36.5u w=36.5u" in merged
    assert not any(line.startswith(("X1 ", "X2 ")) for line in merged)


def test_flipped_first_finger_gives_the_mirror_figures():
    # the same fingers in the other order: the device takes X1's
    # orientation and the drain and source figures exchange
    lines = [CASE[2], CASE[5], CASE[3], CASE[6], CASE[7], CASE[4], CASE[8], CASE[9]]
    merged, _, _ = mf.merge(lines)
    nets, params = device(merged, "X1")
    assert nets[0] == "b" and nets[2] == "a"
    assert (params["ad"], params["as"], params["pd"], params["ps"]) == ("11p", "10p", "110u", "100u")


@pytest.mark.parametrize("old, new", [
    ("w=10u l=1u pre_layout=0", "l=1u pre_layout=0"),           # a finger without w
    ("ad=1p pd=10u", "ad=1q pd=10u"),                           # a garbled number
    ("ps=20u w=10u", "ps=20u ng=2 w=10u"),                      # already merged
    (".ends dut", ""),                                          # a cut file
])
def test_a_garbled_netlist_fails(old, new):
    text = "\n".join(CASE)
    assert old in text
    with pytest.raises(mf.MergeError):
        mf.merge(text.replace(old, new, 1).splitlines())


def test_a_netlist_without_mos_fails():
    with pytest.raises(mf.MergeError):
        mf.merge([".subckt c a b", "X4 a b cap_cmim l=36.5u w=36.5u", ".ends c"])
