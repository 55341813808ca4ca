import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from trim import choose, committed_code, search  # noqa: E402
from meas.wrdata import MeasError  # noqa: E402


def falling(slope, offset):
    return lambda code: offset - slope * code


def test_search_walks_up_from_the_committed_code():
    tried = []

    def measure(code):
        tried.append(code)
        return 4.0 - 0.25 * code  # 0 % at code 16

    errors = search(measure, 10)
    assert tried == [10, 11, 12, 13, 14, 15, 16]  # stops where the error reaches the target's side
    assert choose(errors, dict.fromkeys(errors, 0.3)) == (16, True)


def test_search_walks_down_from_the_committed_code():
    tried = []

    def measure(code):
        tried.append(code)
        return 4.0 - 0.25 * code

    errors = search(measure, 20)  # -1.0 % there: the code must fall
    assert tried == [20, 19, 18, 17, 16, 15]
    assert choose(errors, dict.fromkeys(errors, 0.3)) == (16, True)


def test_search_keeps_the_neighbour_in_the_window():
    errors = search(falling(0.3, 3.05), 5)  # +0.05 at 10, -0.25 at 11
    assert choose(errors, {10: 1.0, 11: 0.1}) == (10, True)  # 11 lies outside the window, however small its deviation
    errors = search(falling(0.3, 3.25), 5)  # +0.25 at 10, -0.05 at 11
    assert choose(errors, {10: 0.1, 11: 1.0}) == (11, True)


def test_search_at_the_end_of_the_range():
    errors = search(falling(0.25, 12.0), 20)  # needs code 48
    assert choose(errors, dict.fromkeys(errors, 0.3)) == (31, False)
    errors = search(falling(0.25, -3.0), 3)  # needs code -12
    assert choose(errors, dict.fromkeys(errors, 0.3)) == (0, False)


def test_committed_code_reads_the_corner(tmp_path):
    codes = tmp_path / "codes.inc"
    codes.write_text("* header\nif abs(corner_key - 1) < 1e-6\n  let code = 10\nend\n"
                     "if abs(corner_key - 0.9) < 1e-6\n  let code = 3\nend\n")
    assert committed_code(1.0, codes) == 10
    assert committed_code(0.9, codes) == 3
    with pytest.raises(MeasError):
        committed_code(1.1, codes)


def test_choose_prefers_the_window():
    deviations = {3: 0.1, 4: 0.9}  # the smaller deviation lies outside the window in the first four
    assert choose({3: 0.25, 4: -0.15}, deviations) == (4, True)  # -0.15 lies in the window, 0.25 does not
    assert choose({4: -0.15, 3: 0.25}, deviations) == (4, True)
    assert choose({3: -0.22, 4: 0.18}, deviations) == (4, True)
    assert choose({4: 0.18, 3: -0.22}, deviations) == (4, True)
    # neither inside: the nearer edge, whatever the deviations
    assert choose({3: 0.5, 4: -0.3}, {3: 0.1, 4: 0.9}) == (4, False)
    assert choose({4: -0.3, 3: 0.5}, {3: 0.1, 4: 0.9}) == (4, False)


def test_choose_takes_the_least_deviation_inside_the_window():
    # the slow corner's pair: code 2 nearer the ladder's edge, code 3 nearer its response up to 16 kHz
    assert choose({2: 0.126, 3: -0.172}, {2: 1.67, 3: 1.25}) == (3, True)
    assert choose({3: -0.172, 2: 0.126}, {3: 1.25, 2: 1.67}) == (3, True)
    assert choose({2: 0.126, 3: -0.172}, {2: 1.25, 3: 1.67}) == (2, True)
    assert choose({3: -0.172, 2: 0.126}, {3: 1.67, 2: 1.25}) == (2, True)


def test_choose_needs_a_record():
    with pytest.raises(ValueError):
        choose({}, {})
    with pytest.raises(KeyError):
        choose({2: 0.1}, {})
