# ============================================================================
# gate_level.py  Turns of the mapped sequencer's transistor-level runs
# ============================================================================
"""The simulations that hold the mapped sequencer at transistor level take
about 4 GB each. The power-down bench takes its turn alone; the energy benches'
sequencer runs share theirs, so a power-down run never overlaps them."""

import fcntl
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOCK = ROOT / "build" / "gate_level.lock"


@contextmanager
def turn(alone, lock=LOCK):
    """Hold the turn, alone or shared, until the block ends. A run that waits
    holds no simulation, so its memory is free meanwhile."""
    lock.parent.mkdir(parents=True, exist_ok=True)
    with open(lock, "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX if alone else fcntl.LOCK_SH)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)
