import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from trim import choose, search  # noqa: E402


def falling(slope, offset):
    return lambda code: offset - slope * code


def test_search_finds_the_code_nearest_the_target():
    tried = []

    def measure(code):
        tried.append(code)
        return 4.0 - 0.25 * code  # 0.75 % at code 13

    errors = search(measure)
    assert choose(errors) == (13, True)
    assert len(tried) <= 8


def test_search_takes_the_nearer_neighbour():
    errors = search(falling(0.4, 6.0))  # 0.8 at 13, 0.4 at 14
    assert choose(errors) == (13, True)
    errors = search(falling(0.4, 5.85))  # 0.65 at 13, 1.05 at 12
    assert choose(errors) == (13, True)


def test_search_at_the_end_of_the_range():
    code, inside = choose(search(falling(0.25, 12.0)))  # needs code 45
    assert (code, inside) == (31, False)
    code, inside = choose(search(falling(0.25, -3.0)))  # needs code -15
    assert (code, inside) == (0, False)


def test_choose_prefers_the_window():
    assert choose({3: 0.55, 4: 0.98}) == (4, True)
    assert choose({4: 0.98, 3: 0.55}) == (4, True)
    assert choose({3: 0.62, 4: 1.02}) == (3, True)
    assert choose({4: 1.02, 3: 0.62}) == (3, True)
    assert choose({3: 1.5, 4: -0.1}) == (3, False)
    assert choose({4: -0.1, 3: 1.5}) == (3, False)


def test_choose_needs_a_record():
    with pytest.raises(ValueError):
        choose({})
