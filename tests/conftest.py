# ==============================================================================
# conftest.py  Shared fixtures for the measurement tests
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

# Put the work tree first so that a bare pytest finds the package too.
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))


def _jittered_time(f0, periods, per_period, seed=1, t0=0.0):
    """Non-uniform steps of 0.4 to 1.6 times nominal, ending exactly on a period."""
    rng = np.random.default_rng(seed)
    count = periods * per_period
    steps = rng.uniform(0.4, 1.6, count)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t0 + t * (periods / f0) / t[-1]


@pytest.fixture
def jittered_time():
    return _jittered_time
