import pytest

from mystic_tick import power
from mystic_tick.spice import SimulationError

TOP = """* OSCILLATOR
xdco VDD VSS FC_6 FC_5
+ P_1 P_0 dco
xckv VDD VSS P_0 CKV ckv_buffer
cw_ckv CKV VSS {cwire*cap_scale}"""


# SUPPLIES
def test_every_block_gets_its_own_supply():
    text, blocks = power.split_supplies(TOP)
    assert blocks == {"xdco": "dco", "xckv": "ckv_buffer"}
    assert "xdco VDD_xdco VSS FC_6 FC_5" in text
    assert "xckv VDD_xckv VSS P_0 CKV ckv_buffer" in text
    assert "cw_ckv CKV VSS" in text


def test_a_device_left_on_vdd_fails():
    with pytest.raises(SimulationError):
        power.split_supplies(TOP + "\nrleak VDD VSS 1meg")
    with pytest.raises(SimulationError):
        power.split_supplies("rleak VDD VSS 1meg")


# CHARGE
LOG = """Measurements for Transient Analysis

q_xdco_0            =   -8.00000e-13 from=  4.20000e-09 to=  8.20000e-09
q_xdco_1            =   -8.40000e-13 from=  8.20000e-09 to=  1.22000e-08
q_xckv_0            =   -4.00000e-14 from=  4.20000e-09 to=  8.20000e-09
q_xckv_1            =   -6.00000e-14 from=  8.20000e-09 to=  1.22000e-08
"""


def test_delivered_charge_reads_positive():
    charges = power.read_charges(LOG, ["xdco", "xckv"], 2)
    assert charges == {"xdco": [8.0e-13, 8.4e-13], "xckv": [4.0e-14, 6.0e-14]}


def test_power_is_the_mean_charge_times_vdd_over_the_window():
    charges = {"xdco": [8.0e-13, 8.4e-13], "xckv": [4.0e-14, 6.0e-14]}
    powers = power.block_powers(charges, {"xdco": "dco", "xckv": "ckv_buffer"}, 0.7, 4e-9)
    assert powers["dco"] == pytest.approx(0.1435, rel=1e-9)  # 0.82 pC * 0.7 V / 4 ns
    assert powers["ckv_buffer"] == pytest.approx(0.00875, rel=1e-9)


@pytest.mark.parametrize("first, second", [([1.0, 1.1], [0.5, 0.5]), ([1.1, 1.0], [0.5, 0.5])])
def test_spread_between_windows_in_either_order(first, second):
    assert power.window_spread({"a": first, "b": second}) == pytest.approx(0.1 / 1.5)


@pytest.mark.parametrize("log", [
    "",
    LOG.replace("q_xckv_1", "q_xckv_2"),
    LOG + "q_xdco_0 = -1e-13\n",
    LOG.replace("-4.00000e-14", "failed"),
])
def test_a_missing_or_garbled_charge_fails(log):
    with pytest.raises(SimulationError):
        power.read_charges(log, ["xdco", "xckv"], 2)


def test_a_window_without_charge_fails():
    with pytest.raises(SimulationError):
        power.window_spread({"a": [1e-13, 0.0]})


# LOGIC REPORT
REPORT = """Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             3.00e-04   1.00e-05   2.00e-06   3.12e-04  40.0%
Combinational          2.00e-04   2.60e-04   8.00e-06   4.68e-04  60.0%
----------------------------------------------------------------
Total                  5.00e-04   2.70e-04   1.00e-05   7.80e-04 100.0%
                          64.1%      34.6%       1.3%
"""


def test_report_power_total_in_milliwatts():
    parts = power.read_report_power(REPORT)
    assert parts["total"] == pytest.approx(0.78)
    assert parts["switching"] == pytest.approx(0.27)
    assert parts["leakage"] == pytest.approx(0.01)


@pytest.mark.parametrize("text", [
    "",
    REPORT.replace("Total  ", "Sum    "),
    REPORT.replace("7.80e-04 100.0%", "1.56e-03 100.0%"),
])
def test_a_garbled_power_report_fails(text):
    with pytest.raises(SimulationError):
        power.read_report_power(text)


ANNOTATION = """Annotated 173550 pin activities.
vcd         173550
unannotated     12
"""


def test_annotation_counts():
    assert power.read_annotation(ANNOTATION) == (173550, 12)
    for text in ("", ANNOTATION.replace("unannotated     12", ""), ANNOTATION + "vcd 3\n"):
        with pytest.raises(SimulationError):
            power.read_annotation(text)
