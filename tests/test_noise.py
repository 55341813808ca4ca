import math
from pathlib import Path

import pytest

from meas.noise import contributors, read_summary
from meas.wrdata import MeasError

CASES = Path(__file__).resolve().parent / "cases"


def test_device_totals_ranked_largest_first():
    ranked = contributors(read_summary(CASES / "noise_summary.txt"))
    assert ranked == [
        ("xdut.xf4.xcell2.xm1", pytest.approx(4.0e-4)),
        ("xdut.xf2.xcell1.xmpia", pytest.approx(3.0e-4)),
        ("xdut.xr1a", pytest.approx(1.0e-4)),
    ]


@pytest.mark.parametrize("order", [1, -1])
def test_ranking_does_not_follow_the_listing_order(order):
    values = {"onoise_total": math.hypot(2e-4, 5e-4),
              "onoise_total_n.xa.nsg13_hv_nmos": 2e-4,
              "onoise_total_n.xb.nsg13_hv_nmos": 5e-4}
    values = dict(list(values.items())[::order])
    assert [device for device, _ in contributors(values)] == ["xb", "xa"]


def test_a_device_with_parts_is_their_root_sum_square_not_its_own_line():
    # as the kit's PSP devices print it at ss_3v0_m40: the element's own line reads far above its parts
    values = {"onoise_total": 5e-4,
              "onoise_total_n.xa.nsg13_hv_nmos": 1.38e-3,
              "onoise_total_n.xa.nsg13_hv_nmos_flicker": 3e-4,
              "onoise_total_n.xa.nsg13_hv_nmos_idid": 4e-4}
    assert contributors(values) == [("xa", pytest.approx(5e-4))]


def test_a_part_listed_twice_adds_in_power(tmp_path):
    summary = tmp_path / "noise_summary.txt"
    summary.write_text("onoise_total = 5e-4\n"
                       "onoise_total_n.xa.nsg13_hv_nmos = 9e-3\n"
                       "onoise_total_n.xa.nsg13_hv_nmos_flicker = 0\n"
                       "onoise_total_n.xa.nsg13_hv_nmos_flicker = 3e-4\n"
                       "onoise_total_n.xa.nsg13_hv_nmos_idid = 4e-4\n")
    assert contributors(read_summary(summary)) == [("xa", pytest.approx(5e-4))]


@pytest.mark.parametrize("total", [2.5e-4, 1e-3])
def test_devices_that_do_not_add_up_to_the_total_fail(total):
    values = {"onoise_total": total,
              "onoise_total_n.xa.nsg13_hv_nmos_flicker": 3e-4,
              "onoise_total_n.xa.nsg13_hv_nmos_idid": 4e-4}
    with pytest.raises(MeasError, match="add up"):
        contributors(values)


@pytest.mark.parametrize("case", ["missing.txt", "noise_garbled.txt", "noise_negative.txt", "noise_no_total.txt",
                                  "empty.dat"])
def test_bad_summary_fails(case):
    with pytest.raises(MeasError):
        read_summary(CASES / case)


def test_summary_without_devices_fails():
    with pytest.raises(MeasError):
        contributors({"onoise_total": 1e-3, "inoise_total": 2e-3})
