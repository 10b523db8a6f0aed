# ----------------------------------------------------------------------
# test_mna.py  Partition rules and MNA stamps
# ----------------------------------------------------------------------

import numpy as np
import pytest

from sorrel import mna, netlist
from sorrel.netlist import Element

from networks import INVERTER


def write(tmp_path, body, name="sky130_fd_sc_hd__madeup_1", pins="A Y VGND VNB VPB VPWR"):
    path = tmp_path / f"{name}.spice"
    path.write_text(f"* made-up cell\n.subckt {name} {pins}\n{body}.ends\n")
    return path




def partition_of(tmp_path, body):
    return mna.partition(netlist.read(write(tmp_path, body)))


def network(part, name):
    matches = [item for item in part.networks if item.name == name]
    assert len(matches) == 1, [item.name for item in part.networks]
    return matches[0]


# ----------------------------------------------------------------------
# Partition
# ----------------------------------------------------------------------

def test_nets_become_networks_with_pins_first(tmp_path):
    part = partition_of(tmp_path, INVERTER)
    assert sorted(item.name for item in part.networks) == ["A", "Y"]
    a = network(part, "A")
    assert a.ports == ["A", "A.t0", "A.t1"]
    assert a.internal == ["A.n0"]
    assert a.datum == "VNB"
    assert [element.name for element in a.resistors] == ["R0", "R1", "R2"]
    assert [element.name for element in a.capacitors] == ["C0"]


def test_capacitors_between_ports_stay_outside(tmp_path):
    part = partition_of(tmp_path, INVERTER)
    reasons = {element.name: element.reason for element in part.kept}
    assert reasons["C2"] == mna.BETWEEN
    assert reasons["C3"] == mna.BETWEEN
    for item in part.networks:
        assert "C2" not in [element.name for element in item.capacitors]


def test_network_without_internal_node_is_kept(tmp_path):
    part = partition_of(tmp_path, INVERTER)
    reasons = {element.name: element.reason for element in part.kept}
    for name in ("R6", "R7", "R8", "R9"):
        assert reasons[name] == mna.NO_INTERNAL
    assert part.counts["kept"] == {mna.BETWEEN: 2, mna.NO_INTERNAL: 4}
    assert part.counts["kept networks"] == {mna.NO_INTERNAL: 4}


def test_floating_nodes_are_kept(tmp_path):
    body = INVERTER + "C4 A.n0 float.n0 0.1f\nR10 float.n0 float.n1 40\nC5 float.n1 VNB 0.2f\n"
    part = partition_of(tmp_path, body)
    reasons = {element.name: element.reason for element in part.kept}
    assert reasons["C4"] == reasons["R10"] == reasons["C5"] == mna.FLOATING
    assert part.counts["floating nodes"] == 2
    assert "C4" not in [element.name for element in network(part, "A").capacitors]


def test_coupling_to_a_port_of_another_net_adds_that_port(tmp_path):
    part = partition_of(tmp_path, INVERTER + "C4 A.n0 Y.t1 0.07f\n")
    a = network(part, "A")
    assert a.ports == ["A", "A.t0", "A.t1", "Y.t1"]
    assert "C4" in [element.name for element in a.capacitors]
    assert network(part, "Y").ports == ["Y", "Y.t0", "Y.t1"]


def test_coupled_internal_nodes_give_one_network(tmp_path):
    part = partition_of(tmp_path, INVERTER + "C4 A.n0 Y.n0 0.07f\n")
    assert [item.name for item in part.networks] == ["A+1"]
    both = part.networks[0]
    assert both.nets == ["A", "Y"]
    assert both.internal == ["A.n0", "Y.n0"]
    assert both.ports == ["A", "Y", "A.t0", "A.t1", "Y.t0", "Y.t1"]
    _, C = both.node_matrices()
    i, j = both.index()["A.n0"], both.index()["Y.n0"]
    assert C[i, j] == pytest.approx(-0.07)


def test_negative_capacitor_is_kept_as_written(tmp_path):
    part = partition_of(tmp_path, INVERTER + "C4 A.t1 VNB -0.01f\nC5 Y.n0 VNB -0.02f\n")
    reasons = {element.name: element for element in part.kept}
    assert reasons["C4"].value == pytest.approx(-0.01e-15, rel=1e-6, abs=0)
    assert reasons["C4"].reason == mna.BETWEEN
    y = network(part, "Y")
    _, C = y.node_matrices()
    assert C[y.index()["Y.n0"], y.index()["Y.n0"]] == pytest.approx(0.3 - 0.02)
    assert part.counts["negative capacitors"] == 2


def test_every_element_lands_once(tmp_path):
    path = write(tmp_path, INVERTER + "C4 A.n0 Y.t1 0.07f\n")
    subckt = netlist.read(path)
    part = mna.partition(subckt)
    placed = [element.name for element in part.kept]
    for item in part.networks:
        placed += [element.name for element in item.resistors + item.capacitors]
    assert sorted(placed) == sorted(element.name for element in subckt.resistors + subckt.capacitors)


def test_missing_netlist_names_the_file(tmp_path):
    with pytest.raises(netlist.NetlistError, match="absent.spice"):
        netlist.read(tmp_path / "absent.spice")


def test_garbled_netlist_names_file_and_line(tmp_path):
    path = write(tmp_path, INVERTER.replace("R4 Y.n0 Y.t0 30", "R4 Y.n0 Y.t0 thirty"))
    with pytest.raises(netlist.NetlistError, match=r"madeup_1\.spice:9"):
        netlist.read(path)


# ----------------------------------------------------------------------
# MNA
# ----------------------------------------------------------------------

def single_rc():
    """Port P, 2 kOhm to node N, 3 fF from N to the datum."""
    return mna.Network("rc", ["P"], ["N"], "0",
                       [Element("R1", ("P", "N"), 2000.0, 1)],
                       [Element("C1", ("N", "0"), 3e-15, 2)])


def test_stamps_in_millisiemens_and_femtofarads():
    G, C = single_rc().node_matrices()
    assert np.allclose(G.toarray(), [[0.5, -0.5], [-0.5, 0.5]])
    assert np.allclose(C.toarray(), [[0.0, 0.0], [0.0, 3.0]])


def test_mna_layout_holds_port_currents():
    G, C, B = single_rc().mna()
    assert np.allclose(G.toarray(), [[0.5, -0.5, -1.0], [-0.5, 0.5, 0.0], [1.0, 0.0, 0.0]])
    assert np.allclose(C.toarray(), [[0, 0, 0], [0, 3, 0], [0, 0, 0]])
    assert np.allclose(B.toarray(), [[0], [0], [1]])


def test_element_off_the_network_fails():
    broken = mna.Network("rc", ["P"], ["N"], "0",
                         [Element("R1", ("P", "M"), 2000.0, 7)], [])
    with pytest.raises(mna.PartitionError, match="R1 .line 7. touches M"):
        broken.node_matrices()
