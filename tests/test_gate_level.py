# ============================================================================
# test_gate_level.py  Turns of the gate-level runs
# ============================================================================
import fcntl

import pytest

import gate_level


def held(lock, mode):
    """Whether another holder keeps the lock from being taken in this mode."""
    with open(lock, "a") as handle:
        try:
            fcntl.flock(handle, mode | fcntl.LOCK_NB)
        except BlockingIOError:
            return True
        fcntl.flock(handle, fcntl.LOCK_UN)
        return False


def test_shared_turns_exclude_the_lone_one(tmp_path):
    lock = tmp_path / "gate_level.lock"
    with gate_level.turn(alone=False, lock=lock):
        assert not held(lock, fcntl.LOCK_SH)
        assert held(lock, fcntl.LOCK_EX)
    assert not held(lock, fcntl.LOCK_EX)


def test_lone_turn_excludes_every_other(tmp_path):
    lock = tmp_path / "sub" / "gate_level.lock"
    with gate_level.turn(alone=True, lock=lock):
        assert held(lock, fcntl.LOCK_SH)
        assert held(lock, fcntl.LOCK_EX)
    assert not held(lock, fcntl.LOCK_SH)


def test_turn_is_given_back_after_an_error(tmp_path):
    lock = tmp_path / "gate_level.lock"
    with pytest.raises(RuntimeError):
        with gate_level.turn(alone=True, lock=lock):
            raise RuntimeError("simulation failed")
    assert not held(lock, fcntl.LOCK_EX)
