import numpy as np
import pytest

import stress

NETLIST = """* stress test deck
.param t_release=20n t_pd = 0.4u
.subckt stage in out vdd vss
XMN out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as={W * 0.29}
XMP out in vdd vdd sky130_fd_pr__pfet_01v8_hvt W=2
+ L=0.15
XR1 out mid vss sky130_fd_pr__res_generic_nd W=1 L=10
.ends
.subckt pair a b vdd vss
x1 a b vdd vss stage
XC1 b src src src sky130_fd_pr__nfet_g5v0d10v5 W=10 L=0.5
.ends
xdut in out vdd 0 pair
.control
run
.endc
.end
"""


def vectors_for(time, **nodes):
    vectors = {"time": time}
    vectors.update({"v(%s)" % name: value for name, value in nodes.items()})
    return vectors


def test_flatten(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(NETLIST)
    found = stress.devices(*stress.read_netlist(str(deck)))
    names = {name: (kind, terminals) for name, kind, _, terminals in found}
    assert set(names) == {"xdut.x1.xmn", "xdut.x1.xmp", "xdut.xc1"}
    assert names["xdut.x1.xmn"] == ("1v8", {"d": "out", "g": "in", "s": "0", "b": "0"})
    assert names["xdut.xc1"][0] == "5v0"
    assert names["xdut.xc1"][1]["s"] == "xdut.src"


def test_worst_pair_in_both_orders(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(NETLIST)
    found = stress.devices(*stress.read_netlist(str(deck)))
    time = np.linspace(0, 1e-9, 101)
    ramp = time / 1e-9
    base = dict(out=1.0 * ramp, vdd=np.full_like(time, 1.8), **{"xdut.src": np.zeros_like(time)})
    # the gate over-driven below ground: nmos g-b sees 0.3 V, pmos g-s sees 2.1 V
    first = vectors_for(time, **{"in": -0.3 * ramp}, **base)
    volts, device, pair, at = stress.worst(first, found, "1v8")
    assert device == "xdut.x1.xmp" and pair == "gs"
    assert volts == pytest.approx(2.1) and at == pytest.approx(1e-9)
    # swapped: the drain-source pair of the nmos is now the worst
    second = vectors_for(time, **{"in": np.full_like(time, 0.9)},
                         **dict(base, out=2.5 * ramp))
    volts, device, pair, _ = stress.worst(second, found, "1v8")
    assert device == "xdut.x1.xmn" and volts == pytest.approx(2.5)


def test_missing_node_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(NETLIST)
    found = stress.devices(*stress.read_netlist(str(deck)))
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(KeyError):
        stress.worst(vectors_for(time, out=time), found, "1v8")


def test_wrong_port_count_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(NETLIST.replace("xdut in out vdd 0 pair", "xdut in out vdd pair"))
    with pytest.raises(ValueError):
        stress.devices(*stress.read_netlist(str(deck)))


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* x\n.include nothere.spice\n.end\n")
    with pytest.raises(FileNotFoundError):
        stress.read_netlist(str(deck))


def test_params(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(NETLIST)
    params = stress.deck_params(str(deck))
    assert params["t_release"] == pytest.approx(20e-9)
    assert params["t_pd"] == pytest.approx(0.4e-6)
    with pytest.raises(ValueError):
        stress.spice_number("abc")
    assert stress.spice_number("3meg") == pytest.approx(3e6)
    assert stress.spice_number("2m") == pytest.approx(2e-3)


def test_ranked_orders_devices(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(NETLIST)
    found = stress.devices(*stress.read_netlist(str(deck)))
    time = np.array([0.0, 1e-9, 2e-9])
    low = vectors_for(time, **{"in": np.array([0.0, 1.8, 0.0]), "out": np.array([1.8, 2.3, 1.8]),
                               "vdd": np.full(3, 1.8), "xdut.src": np.array([0.0, 0.0, 3.0])})
    entries = stress.ranked(low, found, "1v8", 5)
    assert [entry[1] for entry in entries] == ["xdut.x1.xmn", "xdut.x1.xmp"]
    assert entries[0][0] == pytest.approx(2.3)
    assert entries[0][3] == pytest.approx(1e-9)
    assert entries[1][0] == pytest.approx(1.8)
    assert stress.ranked(low, found, "1v8", 1)[0][1] == "xdut.x1.xmn"


def test_main_fails_on_missing_raw(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(NETLIST)
    with pytest.raises(FileNotFoundError):
        stress.main([str(deck), str(tmp_path / "missing.raw")])
    assert stress.main([str(deck)]) == 2
