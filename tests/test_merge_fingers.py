import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))

import merge_fingers

CASE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "fingers.spice")


def elements(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "XC":
            found[words[0]] = words
    return found


def values(words):
    return {word.split("=")[0]: float(word.split("=")[1]) for word in words if "=" in word}


def merged():
    with open(CASE) as handle:
        return elements(merge_fingers.merge(handle.read()))


def test_fingers_become_one_device():
    devices = [words for words in merged().values() if "sky130_fd_pr__nfet_01v8" in words]
    short = [words for words in devices if values(words)["l"] == 0.15]
    assert len(short) == 1
    found = values(short[0])
    assert found["w"] == pytest.approx(20)
    assert found["nf"] == 4


def test_areas_follow_the_net():
    words = next(words for words in merged().values() if "sky130_fd_pr__nfet_01v8" in words
                 and values(words)["l"] == 0.15)
    found = values(words)
    # terminals are written in sorted order, D before S
    assert words[1:5] == ["D", "G", "S", "VSS"]
    assert found["ad"] == pytest.approx(1.45 + 0.725 + 0.725 + 1.45)
    assert found["as"] == pytest.approx(0.725 * 4)
    assert found["pd"] == pytest.approx(10.58 + 5.29 + 5.29 + 10.58)


def test_other_length_and_continuation_stay_apart():
    devices = [words for words in merged().values() if "sky130_fd_pr__nfet_01v8" in words]
    long = [words for words in devices if values(words)["l"] == 0.5]
    assert len(long) == 1
    assert values(long[0])["w"] == pytest.approx(8)


def test_shorted_dummy_dropped_and_capacitor_kept():
    found = merged()
    assert not any(words[1:5] == ["VSS"] * 4 for words in found.values())
    assert any("sky130_fd_pr__cap_mim_m3_1" in words for words in found.values())


def test_parallel_capacitors_summed_in_both_orders():
    capacitors = [words for words in merged().values() if words[0].startswith("C")]
    pair = [words for words in capacitors if set(words[1:3]) == {"D", "G"}]
    assert len(pair) == 1
    assert float(pair[0][3]) == pytest.approx(4e-15)
    ground = [words for words in capacitors if set(words[1:3]) == {"S", "VSS"}]
    assert float(ground[0][3]) == pytest.approx(1e-13)


def test_garbled_device_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(".subckt a D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 w=five l=0.15\n.ends\n")


def test_device_without_width_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(".subckt a D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 l=0.15\n.ends\n")


def test_truncated_netlist_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(".subckt a D G S B\nX0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_wide_device_split_under_the_model_limit():
    lines = [".subckt bank T G VSS"]
    for finger in range(216):
        ends = "T G VSS" if finger % 2 else "VSS G T"
        lines.append(f"X{finger} {ends} VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.5")
    lines.append(".ends")
    found = elements(merge_fingers.merge("\n".join(lines) + "\n"))
    widths = sorted(values(words)["w"] for words in found.values())
    assert widths == pytest.approx([864, 864])
    assert sum(values(words)["nf"] for words in found.values()) == 216
