# Core variants and finger groups

import pytest

from tisane_tiles.post import PostError
from tisane_tiles.schematic import SchematicError
from tisane_tiles.sizing.report import finger_groups, group_size, row_size
from tisane_tiles.variants import ideal_tails, scale_tails, without_neutralisers, worst_of

NETLIST = """.subckt triplet_core INP INN OUTP OUTN IB13 IB2 VDD VSS
XM1A[1] OUTP INP S1 VSS sky130_fd_pr__nfet_01v8 L={l} W={wf*go} nf={go}
+ mult=1 m=1
XMNA[0] OUTN INP OUTN VSS sky130_fd_pr__nfet_01v8 L={l} W={wf*gn} nf={gn}
+ mult=1 m=1
XMT1[0] S1 IB13 VSS VSS sky130_fd_pr__nfet_01v8 L={lt} W={wt*g13} nf={g13}
+ mult=1 m=1
XMD13[0] IB13 IB13 VSS VSS sky130_fd_pr__nfet_01v8 L={lt} W={wt*gd} nf={gd}
+ mult=1 m=1
.param l=0.25 wf=5 lt=4 wt=10 go=4 gi=8 gn=6 g13=5 g2=3 gd=1
.ends
"""
DESIGN = {"currents": {"i1_ma": 1.55, "i2_ma": [0.01 + 0.08 * k for k in range(8)], "default_code": 3},
          "tails": {"i2_fingers": 57, "diode2_fingers": 2, "mirror2_ratio": 28.5}}

# The tails and references as the netlister writes them, with the I2 cascodes gated by IB13 and no RB2
TAILS = """XRB13 VB13 IB13 VSS sky130_fd_pr__res_high_po_0p69 L={lb13} mult=1 m=1
XMR13[0] VB13 IB13 X13 VSS sky130_fd_pr__nfet_01v8 L=0.25 W=2.5 nf=1
XMD13[0] X13 VB13 VSS VSS sky130_fd_pr__nfet_01v8 L={lt} W={wt} nf=1
XMC1[0] S1 IB13 T1 VSS sky130_fd_pr__nfet_01v8 L=0.25 W=2.5 nf=1
XMT1[0] T1 VB13 VSS VSS sky130_fd_pr__nfet_01v8 L={lt} W={wt*g13} nf={g13}
XMC3[0] S3 IB13 T3 VSS sky130_fd_pr__nfet_01v8 L=0.25 W=2.5 nf=1
XMT3[0] T3 VB13 VSS VSS sky130_fd_pr__nfet_01v8 L={lt} W={wt*g13} nf={g13}
XMR2[0] IB2 IB13 X2 VSS sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1
XMD2[0] X2 IB2 VSS VSS sky130_fd_pr__nfet_01v8 L={lt} W={wt} nf=1
XMC2[0] S2 IB13 T2 VSS sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1
XMT2[0] T2 IB2 VSS VSS sky130_fd_pr__nfet_01v8 L={lt} W={wt*g2} nf={g2}
+ mult=1 m=1
XMXT2[0] VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 L={lt} W={wt} nf=1
XM2A[0] OUTN INP S2 VSS sky130_fd_pr__nfet_01v8 L={l} W={wf*gi} nf={gi}
"""


def test_scaled_tails_keep_their_ratio():
    print("scaling the tail fingers to a quarter")
    text = scale_tails(0.25)(NETLIST)
    assert ".param l=0.25 wf=5 lt=1 wt=2.5 go=4" in text
    assert scale_tails(0.5)(NETLIST.replace("lt=4 wt=10", "lt=6u wt=10u")).count("lt=3u wt=5u") == 1


def test_neutralisers_go_with_their_continuation_lines():
    print("dropping the neutralisers")
    text = without_neutralisers(NETLIST)
    assert "XMNA" not in text
    assert text.count("+ mult=1 m=1") == 3
    assert "XM1A[1]" in text and "XMT1[0]" in text


def test_ideal_tails_sink_the_design_currents():
    print("putting ideal sinks in place of the mirrors, with I2 following the I2 reference")
    text = ideal_tails(DESIGN)(NETLIST)
    assert "XMT1" not in text and "XMD13" not in text
    assert text.count("+ mult=1 m=1") == 2
    assert "IT1 S1 VSS 0.00155" in text and "IT3 S3 VSS 0.00155" in text

    # Check that I2 is 57 / 2 times the reference current, which flows through the 0 V source to VSS
    assert "VT2 IB2 VSS 0" in text and "FT2 S2 VSS VT2 28.5" in text
    assert text.index("FT2") < text.index(".ends")


def test_ideal_tails_drop_every_tail_device_of_both_references():
    print("dropping the tails of both references, with MR2 and MC2 gated by IB13")
    text = ideal_tails(DESIGN)(NETLIST.replace(".param", TAILS + ".param"))
    for name in ("XRB13", "XMR13", "XMD13", "XMC1", "XMT1", "XMC3", "XMT3", "XMR2", "XMD2", "XMC2", "XMT2", "XMXT2"):
        assert name not in text, name
    assert "XM2A[0] OUTN INP S2 VSS" in text and "XM1A[1]" in text and "XMNA[0]" in text
    assert text.count("+ mult=1 m=1") == 2

    # Check that each reference pin ends in exactly one element, so the bench's source feeds no open node
    for pin, element in (("IB13", "RT13 IB13 VSS 10k"), ("IB2", "VT2 IB2 VSS 0")):
        users = [line for line in text.splitlines() if pin in line.split()[1:] and not line.startswith(".subckt")]
        print(f"  {pin}: {users}")
        assert users == [element]


def test_ideal_tails_take_mirror2_ratio_from_the_parameter_file():
    print("taking the I2 ratio from mirror2_ratio, not from the finger counts")
    design = {**DESIGN, "tails": {"i2_fingers": 57, "diode2_fingers": 2, "mirror2_ratio": 30}}
    assert "FT2 S2 VSS VT2 30\n" in ideal_tails(design)(NETLIST)

    # Refuse a parameter file without it, or with one that is not a positive finite number
    for ratio in (None, 0, -28.5, "28.5", True, float("nan"), float("inf")):
        print(f"  refusing mirror2_ratio = {ratio!r}")
        tails = {"i2_fingers": 57, "diode2_fingers": 2}
        if ratio is not None:
            tails["mirror2_ratio"] = ratio
        with pytest.raises(SchematicError, match=r"mirror2_ratio"):
            ideal_tails({**DESIGN, "tails": tails})


def test_worst_tail_error_keeps_its_sign_in_either_order():
    print("picking the worst tail error over corners")
    assert worst_of([(-3.0, "tt"), (4.0, "ss"), (1.0, "ff")]) == (4.0, "ss")
    assert worst_of([(4.0, "ss"), (-5.0, "tt"), (1.0, "ff")]) == (-5.0, "tt")
    assert worst_of([(2.0, "a"), (-2.0, "b")]) == (2.0, "a")
    with pytest.raises(PostError):
        worst_of([])


def test_groups_divide_their_finger_counts():
    print("choosing finger groups")
    assert group_size(44, 8) == 4
    assert group_size(136, 8) == 8
    assert group_size(318, 8) == 6
    assert group_size(57, 8) == 3
    assert group_size(53, 8) == 1
    assert group_size(44, 1) == 1
    values = {"pairs": {"wu_fingers": 44, "w2_fingers": 136, "neutraliser_fingers": 318},
              "tails": {"i1_fingers": 155, "i2_fingers": 57}}
    assert finger_groups(values, 8, "sky130") == {"outer": 4, "inner": 8, "neutraliser": 6, "tail13": 5, "tail2": 3,
                                                  "diode": 1, "cascode13": 5, "cascode2": 3}
    assert set(finger_groups(values, 1, "sky130").values()) == {1}
    print("keeping the SG13G2 pairs one finger an instance, and its tails and neutralisers one instance each")
    assert finger_groups(values, 1, "sg13g2") == {"outer": 1, "inner": 1, "neutraliser": 318, "tail13": 155,
                                                  "tail2": 57, "diode": 1, "cascode13": 155, "cascode2": 57, "row": 4}
    assert row_size(44, 136) == 4 and row_size(48, 136) == 8 and row_size(45, 136) == 2
