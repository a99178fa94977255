import math
from pathlib import Path

import pytest

from etaquad.mismatch import group_of, samples, separate_boot, set_factors, spread, table, worst, wrap_group
from etaquad.runlog import MeasurementError

CASES = Path(__file__).parent / "cases"
KNOWN = CASES / "mismatch_known"


def test_known_spread_of_four_samples():
    found = spread(samples(KNOWN, "offset.eq_mv", "ss_hot").values(), -40, 40)
    sigma = math.sqrt((16 + 4 + 0 + 36) / 3)
    assert found["n"] == 4
    assert found["mean"] == pytest.approx(24)
    assert found["sigma"] == pytest.approx(sigma)
    assert found["upper"] == pytest.approx(24 + 3 * sigma)
    assert found["lower"] == pytest.approx(24 - 3 * sigma)
    assert found["met"]


def test_table_reads_post_logs_and_misses_below_the_lower_limit():
    rows = {(row["figure"], row["corner"]): row for row in table([KNOWN])}
    assert list(rows) == [("offset.eq_mv", "ss_hot"), ("twopoint.err_db", "tt")]
    twopoint = rows["twopoint.err_db", "tt"]
    assert twopoint["n"] == 3
    assert twopoint["mean"] == pytest.approx(-0.5)
    assert twopoint["lower"] == pytest.approx(-0.5 - 3 * 0.3)
    assert not twopoint["met"]


def test_limit_is_judged_on_both_ends():
    assert not spread([30, 34, 38], -40, 40)["met"]
    assert not spread([-30, -34, -38], -40, 40)["met"]
    assert spread([30, 31, 32], -40, 40)["met"]


@pytest.mark.parametrize("values", [{1: 25, 2: -33, 3: 31, 4: 20}, {4: 20, 3: 31, 2: -33, 1: 25}])
def test_worst_samples_are_farthest_from_zero(values):
    assert worst(values, 2) == [2, 3]


@pytest.mark.parametrize("case, message", [
    ("mismatch_missing", "no such log"),
    ("mismatch_garbled", "holds no number"),
    ("mismatch_gap", "not numbered 1 to 2"),
    ("mismatch_single", "gives no sigma"),
    ("nowhere", "no sample of offset"),
])
def test_bad_runs_fail(case, message):
    with pytest.raises(MeasurementError, match=message):
        spread(samples(CASES / case, "offset.eq_mv", "ff_hot").values(), -40, 40)


def test_worst_of_too_few_fails():
    with pytest.raises(MeasurementError):
        worst({1: 25}, 3)


NETLIST = """.subckt fg_core vdd vss in_p in_n
X0 fga in_p sky130_fd_pr__cap_mim_m3_1 l=23.5 w=23.5
X2 dpair fg1 sb vss sky130_fd_pr__nfet_01v8 w=1.2 l=6
X5 vss vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=1
.ends fg_core
.subckt mirror vdd vss dpair dr dref iout
XM1 iout dr vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2
.ends mirror
"""


def test_factor_goes_right_after_each_named_subckt():
    lines = set_factors(NETLIST, {"mirror": 0}).split("\n")
    assert lines[lines.index(".subckt mirror vdd vss dpair dr dref iout") + 1] == ".param mismatch_factor=0"
    assert lines.count(".param mismatch_factor=0") == 1


def test_unknown_subckt_fails():
    with pytest.raises(MeasurementError, match="no subcircuit zero"):
        set_factors(NETLIST, {"zero": 0})


def test_groups_by_gate_net():
    assert [group_of(line) for line in NETLIST.split("\n")[1:4]] == ["capacitors", "pair", None]


def test_wrapped_device_keeps_its_place_and_sizes():
    lines = wrap_group(NETLIST, "pair", 0).split("\n")
    assert lines[:4] == [".subckt study_x2 p1 p2 p3 p4", ".param mismatch_factor=0",
                         "X2 p1 p2 p3 p4 sky130_fd_pr__nfet_01v8 w=1.2 l=6", ".ends"]
    assert lines[6] == "X2 dpair fg1 sb vss study_x2"


def test_group_with_no_device_fails():
    with pytest.raises(MeasurementError, match="no device of group replica"):
        wrap_group(NETLIST, "replica", 0)


BUFFERS = """.subckt testbuf_copy vdd vss inp output
XO1 output inp vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=8
.ends testbuf_copy
.subckt testbuf vdd vss out atout boot
XATOUT vdd vss out atout testbuf_copy
XBOOT vdd vss out boot testbuf_copy
.ends testbuf
"""


def test_boot_copy_gets_its_own_subckt():
    lines = separate_boot(BUFFERS).split("\n")
    assert lines[3:6] == [".subckt testbuf_boot vdd vss inp output", "XO1 output inp vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=8",
                          ".ends testbuf_boot"]
    assert "XATOUT vdd vss out atout testbuf_copy" in lines
    assert "XBOOT vdd vss out boot testbuf_boot" in lines


def test_netlist_without_a_boot_copy_fails():
    with pytest.raises(MeasurementError, match="0 instances XBOOT"):
        separate_boot(BUFFERS.replace("XBOOT", "XSPARE"))
