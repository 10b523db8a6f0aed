# ----------------------------------------------------------------------
# networks.py  Small RC networks worked by hand in the tests
# ----------------------------------------------------------------------

from sorrel.mna import Network
from sorrel.netlist import Element


def single_rc():
    """Port P, 2 kOhm to N, 3 fF from N to the datum: RC = 6 ps."""
    return Network("rc", ["P"], ["N"], "0",
                   [Element("R1", ("P", "N"), 2000.0, 1)],
                   [Element("C1", ("N", "0"), 3e-15, 2)])


def two_port():
    """50 and 80 Ohm through one internal node N, with 0.3 fF at port P1,
    0.5 fF at N and 0.2 fF at port P2, each to the datum."""
    return Network("two_port", ["P1", "P2"], ["N"], "0",
                   [Element("R1", ("P1", "N"), 50.0, 1), Element("R2", ("N", "P2"), 80.0, 2)],
                   [Element("C1", ("P1", "0"), 0.3e-15, 3), Element("C2", ("N", "0"), 0.5e-15, 4),
                    Element("C3", ("P2", "0"), 0.2e-15, 5)])


def ladder(sections, ohms=50.0, farads=0.2e-15, far_port=True):
    """Uniform RC line from port P0 to port P1 (or open) in sections."""
    nodes = [f"N{i}" for i in range(1, sections)]
    path = ["P0"] + nodes + (["P1"] if far_port else [f"N{sections}"])
    if not far_port:
        nodes.append(f"N{sections}")
    resistors = [Element(f"R{i}", (path[i], path[i + 1]), ohms, i) for i in range(sections)]
    capacitors = [Element(f"C{i}", (node, "0"), farads, 100 + i) for i, node in enumerate(nodes)]
    ports = ["P0", "P1"] if far_port else ["P0"]
    return Network("line", ports, nodes, "0", resistors, capacitors)


# Made-up inverter in Magic's naming, as a .subckt body
INVERTER = """\
X0 Y.t0 A.t0 VGND.t0 VNB.t0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y.t1 A.t1 VPWR.t0 VPB.t0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
R0 A A.n0 100
R1 A.n0 A.t0 50
R2 A.n0 A.t1 50
R3 Y Y.n0 20
R4 Y.n0 Y.t0 30
R5 Y.n0 Y.t1 30
R6 VGND VGND.t0 10
R7 VPWR VPWR.t0 10
R8 VPB VPB.t0 500
R9 VNB VNB.t0 700
C0 A.n0 VNB 0.2f
C1 Y.n0 VNB 0.3f
C2 A Y 0.05f
C3 Y VNB 0.4f
"""
