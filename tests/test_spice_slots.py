"""The machine-wide cap on ngspice runs."""
import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spice_run  # noqa: E402


def test_slots_hold_as_many_runs_as_slots(tmp_path):
    with spice_run.core_slot(2, tmp_path) as a, spice_run.core_slot(2, tmp_path) as b:
        assert {a, b} == {0, 1}


def test_a_run_waits_for_a_free_slot(tmp_path):
    order = []
    first = spice_run.core_slot(1, tmp_path, poll=0.01)
    first.__enter__()

    def late():
        with spice_run.core_slot(1, tmp_path, poll=0.01):
            order.append("late")

    t = threading.Thread(target=late)
    t.start()
    time.sleep(0.2)
    order.append("first done")
    first.__exit__(None, None, None)
    t.join(timeout=10)
    assert order == ["first done", "late"]


def test_a_freed_slot_is_taken_again(tmp_path):
    with spice_run.core_slot(1, tmp_path) as k:
        assert k == 0
    with spice_run.core_slot(1, tmp_path) as k:
        assert k == 0


@pytest.mark.parametrize("slots", [0, -1, 1.5, "4", True])
def test_garbled_slot_counts_fail(tmp_path, slots):
    with pytest.raises(ValueError):
        with spice_run.core_slot(slots, tmp_path):
            pass


def test_machine_cores_is_at_least_one():
    assert spice_run.machine_cores() >= 1
