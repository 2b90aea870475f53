import math

import pytest

from alktrim import psrr


def test_end_tags_name_temperature_and_supply():
    assert psrr.end_tag(-40.0, 3.0) == "m40c_3v0"
    assert psrr.end_tag(105.0, 3.6) == "105c_3v6"
    assert psrr.end_tag(27.0, 3.3) == "27c_3v3"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_end_is_the_least_rejection_in_either_order(order):
    rejections = dict(list({(-40.0, 3.0): 41.2, (105.0, 3.6): 39.5, (105.0, 3.0): 44.0}.items())[::order])
    assert psrr.worst_end(rejections) == ((105.0, 3.6), 39.5)


@pytest.mark.parametrize("rejections", [{}, {(-40.0, 3.0): math.nan}, {(-40.0, 3.0): 40.0, (105.0, 3.6): math.inf}])
def test_worst_end_refuses_an_empty_or_unfinished_reading(rejections):
    with pytest.raises(ValueError):
        psrr.worst_end(rejections)


def test_temperatures_need_supplies():
    with pytest.raises(SystemExit):
        psrr.main(["--corner", "tt", "--temps", "-40", "105"])


def test_quiet_source_stays_at_the_corner_itself():
    with pytest.raises(SystemExit):
        psrr.main(["--corner", "tt", "--temps", "-40", "--vdds", "3.0", "--quiet-source"])
