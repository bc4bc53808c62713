import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))

import psrr  # noqa: E402
from spicedeck import SpiceError  # noqa: E402

# An extracted stage: fingers renumbered, drain and source in either order, a card continued on
# a second line, and devices on the tail nodes that are not tails.
NETLIST = """* extracted
.subckt inamp vdd vss tn tp vcmfb ibias sn_l sp_l gate_l gate_l_b vbcn
X3 tn vcmfb vss vss sg13_lv_nmos w=4u l=2u
X7 vss vcmfb tn vss sg13_lv_nmos
+ w=4u l=2u
X9 vdd ibias tp vdd sg13_lv_pmos w=8u l=2u
X12 sn_l gate_l tn vss sg13_lv_nmos w=2u l=0.13u
X14 sp_l gate_l_b tp vdd sg13_lv_pmos w=4u l=0.13u
X15 vss tn vbcn vbcn sg13_lv_pmos w=1u l=4u
X16 tn vcmfb vss vss sg13_hv_nmos w=4u l=2u
.ends inamp
.subckt cmfb vdd vss outp outn vbn vcmfb
xload_x x x vdd vdd sg13_lv_pmos w=2u l=4u
xload_y y y vdd vdd sg13_lv_pmos w=2u l=4u
xmirror vcmfb x vdd vdd sg13_lv_pmos w=2u l=4u
.ends cmfb
"""


def values(tail_n, tail_p, load_x=1e-7, load_y=1e-7):
    """Log values for fingers given as (ids, vds, vdss) in volts and amperes."""
    found = {}
    for group, devices in (("tail_n", tail_n), ("tail_p", tail_p),
                           ("load_x", [(load_x, 0.3, 0.1)]), ("load_y", [(load_y, 0.3, 0.1)])):
        for index, numbers in enumerate(devices):
            for quantity, number in zip(psrr.QUANTITIES, numbers):
                found[psrr.vector(group, index, quantity)] = number
    return found


def devices(tail_n=2, tail_p=1):
    return {"tail_n": [f"x{k}" for k in range(tail_n)], "tail_p": [f"y{k}" for k in range(tail_p)],
            "load_x": ["xload_x"], "load_y": ["xload_y"]}


def test_tail_fingers_and_loads_are_found_by_their_nets():
    found = psrr.find_devices(NETLIST)
    assert found == {"tail_n": ["x3", "x7"], "tail_p": ["x9"],
                     "load_x": ["xload_x"], "load_y": ["xload_y"]}


def test_device_lines_name_each_finger_in_its_instance():
    lines = psrr.device_lines({"tail_n": ["x3"], "tail_p": [], "load_x": [], "load_y": []})
    assert "let device_tail_n_0_vdss = @n.xdut.xcore.xamp.x3.nsg13_lv_nmos[vdss]" in lines
    assert "print device_tail_n_0_ids" in lines
    assert len(lines) == 2 * len(psrr.QUANTITIES)


@pytest.mark.parametrize("text", [
    NETLIST.replace(".subckt inamp", ".subckt other"),
    NETLIST.replace("X9 vdd ibias tp vdd", "X9 vdd ibias tq vdd"),
    NETLIST.replace("xload_y y y vdd", "xload_y y y vss"),
    "",
])
def test_a_netlist_without_a_group_fails(text):
    with pytest.raises(SpiceError):
        psrr.find_devices(text)


def test_worst_finger_sets_the_margin_in_either_order():
    good, poor = (1e-6, 0.160, 0.096), (1e-6, 0.150, 0.097)
    for order in ([good, poor], [poor, good]):
        figures = dict(psrr.device_figures(values(order, [(6e-6, 0.2, 0.1)]), devices()))
        assert figures["margin_n_mv"] == pytest.approx(53.0)
        assert figures["margin_p_mv"] == pytest.approx(100.0)
        assert figures["tail_margin_mv"] == pytest.approx(53.0)


def test_the_lower_side_sets_the_tail_margin_in_either_order():
    low, high = [(6e-6, 0.15, 0.10)], [(6e-6, 0.19, 0.10)]
    for tail_n, tail_p in ((low, high), (high, low)):
        figures = dict(psrr.device_figures(values(tail_n, tail_p), devices(1, 1)))
        assert figures["tail_margin_mv"] == pytest.approx(50.0)


def test_tail_currents_add_as_magnitudes():
    tail_n, tail_p = [(1e-6, 0.2, 0.1), (2e-6, 0.2, 0.1)], [(-3e-6, 0.2, 0.1)]
    figures = dict(psrr.device_figures(values(tail_n, tail_p), devices()))
    assert figures["tail_n_ua"] == pytest.approx(3.0)
    assert figures["tail_p_ua"] == pytest.approx(3.0)


def test_share_of_the_output_side():
    tails = ([(1e-6, 0.2, 0.1), (1e-6, 0.2, 0.1)], [(2e-6, 0.2, 0.1)])
    for load_x, load_y, share in ((3e-8, -9e-8, 0.25), (9e-8, 3e-8, 0.75)):
        figures = dict(psrr.device_figures(values(*tails, load_x, load_y), devices()))
        assert figures["cmfb_share"] == pytest.approx(share)


def test_a_missing_value_or_no_load_current_fails():
    found = values([(1e-6, 0.2, 0.1), (1e-6, 0.2, 0.1)], [(2e-6, 0.2, 0.1)])
    del found["device_tail_n_1_vdss"]
    with pytest.raises(SpiceError):
        psrr.device_figures(found, devices())
    with pytest.raises(SpiceError):
        psrr.device_figures(values([(1e-6, 0.2, 0.1)] * 2, [(2e-6, 0.2, 0.1)], 0.0, 0.0), devices())


def test_figures_from_a_log_keep_the_last_value():
    log = "Note: gmin stepping\noffset_mv = 2.5e+00\ndevice_tail_n_0_ids = -1.0e-6\noffset_mv = 3.0e+00\n"
    assert psrr.read_figures(log) == {"offset_mv": 3.0, "device_tail_n_0_ids": -1e-6}


def test_the_deck_holds_the_marker_once():
    text = psrr.DECK.read_text()
    assert text.count(psrr.MARKER) == 1
    assert "let x = 1" in psrr.insert_lines(text, ["let x = 1"])
    with pytest.raises(SpiceError):
        psrr.insert_lines(text.replace(psrr.MARKER, ""), ["let x = 1"])
