"""lay::centroid places every capacitor's units on the array's middle, or stops."""

import pytest

from layout_tcl import run_tcl


def centroid(pattern, counts):
    return run_tcl(f"puts [join [lay::centroid {{{' '.join(pattern)}}} {{{counts}}}] \\n]")


def sums(rows):
    middle_row, middle_column = (len(rows) - 1) // 2, (len(rows[0]) - 1) // 2
    found = {}
    for r, line in enumerate(rows):
        for c, letter in enumerate(line):
            if letter != ".":
                n, sy, sx = found.get(letter, (0, 0, 0))
                found[letter] = (n + 1, sy + r - middle_row, sx + c - middle_column)
    return found


def rcnet_free():
    return ["".join("2" if c in (2, 6, 10, 14) else "?" for c in range(17)) for _ in range(15)]


def test_two_odd_counts_are_centred():
    done = centroid(rcnet_free(), "1 95 3 85")
    assert done.returncode == 0, done.stderr
    found = sums(done.stdout.split())
    assert found["1"] == (95, 0, 0)
    assert found["2"] == (60, 0, 0)
    assert found["3"] == (85, 0, 0)
    assert "?" not in done.stdout


def test_even_counts_leave_the_middle_empty():
    done = centroid(["???", "???", "???"], "A 4 B 4")
    assert done.returncode == 0, done.stderr
    rows = done.stdout.split()
    assert rows[1][1] == "."
    assert sums(rows) == {"A": (4, 0, 0), "B": (4, 0, 0)}


@pytest.mark.parametrize("pattern, counts, message", [
    (["????", "????", "????"], "A 6", "odd number of rows and columns"),
    (["???", "???", "???"], "A 5 B 5", "cannot hold"),
    (["??A", "???", "???"], "B 4", "not symmetric"),
])
def test_impossible_placements_stop(pattern, counts, message):
    done = centroid(pattern, counts)
    assert done.returncode != 0
    assert message in done.stderr
