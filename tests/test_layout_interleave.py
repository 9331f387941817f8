"""lay::interleave orders unit fingers in drain-sharing pairs with the devices centred."""

from collections import Counter

import pytest

from layout_tcl import run_tcl


def interleave(counts):
    return run_tcl(f"puts [lay::interleave {{{counts}}}]")


def centroids(order):
    middle = (len(order) - 1) / 2
    places = {}
    for k, device in enumerate(order):
        places.setdefault(device, []).append(k - middle)
    return {device: sum(found) / len(found) for device, found in places.items()}


def shares_drains(order):
    """Every inner drain column is shared by two fingers of one device."""
    start = 1 if order.count(order[0]) % 2 else 0
    end = len(order) - 1 if order.count(order[-1]) % 2 and order[-1] != order[0] else len(order)
    inner = order[start:end]
    return len(inner) % 2 == 0 and all(inner[k] == inner[k + 1] for k in range(0, len(inner), 2))


def test_cccs_pmos_mirror():
    done = interleave("M21 4 M22 4 M31 4 M32 4 M61 7 M62 7")
    assert done.returncode == 0, done.stderr
    order = done.stdout.split()
    assert Counter(order) == {"M21": 4, "M22": 4, "M31": 4, "M32": 4, "M61": 7, "M62": 7}
    assert shares_drains(order)
    found = centroids(order)
    for device in ("M21", "M22", "M31", "M32"):
        assert found[device] == 0
    # the odd finger of each 7-unit mirror takes an end, which leaves them off by under a tenth of a finger
    assert abs(found["M61"]) < 0.1 and found["M61"] == -found["M62"]


def test_even_counts_are_centred():
    done = interleave("A 4 B 4")
    assert done.returncode == 0, done.stderr
    order = done.stdout.split()
    assert shares_drains(order)
    assert centroids(order) == {"A": 0, "B": 0}


def test_three_odd_counts_stop():
    done = interleave("A 3 B 3 C 3")
    assert done.returncode != 0
    assert "odd count" in done.stderr
