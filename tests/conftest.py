import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))

VDD = 1.2
T = 50e-9


def clock(t, start, width, period=T, edge=0.1e-9):
    """A trapezoid clock between 0 and VDD: high from start to start + width each period."""
    ph = np.mod(t - start, period)
    y = np.clip(ph / edge, 0, 1) * VDD
    y = np.where(ph > width, np.clip(1 - (ph - width) / edge, 0, 1) * VDD, y)
    return y


def write_wave(path, cols):
    """Write a dict of equal-length arrays as a wrdata file with a header."""
    names = list(cols)
    data = np.column_stack([cols[n] for n in names])
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for row in data:
            f.write(" ".join(f"{v:.12e}" for v in row) + "\n")
    return str(path)


@pytest.fixture
def wfile(tmp_path):
    def make(name, cols):
        return write_wave(tmp_path / name, cols)
    return make


def rename_column(path, old, new):
    """Garble a wrdata record: rename one column of its header line."""
    with open(path) as f:
        lines = f.readlines()
    lines[0] = lines[0].replace(old, new)
    with open(path, "w") as f:
        f.writelines(lines)
