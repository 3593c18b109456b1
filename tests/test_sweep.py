import pytest

from lvdscells import spice, sweep
from lvdscells.sweep import Void, gather, row_failures


def make(folder, name, value):
    if value is None:
        raise spice.SpiceError(f"{name} found no operating point")
    if value < 0:
        raise ValueError(f"{name} has a negative figure")
    folder.mkdir(parents=True)
    return {"run.value": value}


def test_every_item_runs_in_a_folder_named_after_it(tmp_path):
    outcome = gather(make, [("a", 1), ("b", 2)], tmp_path)
    assert outcome == {("a", 1): {"run.value": 1}, ("b", 2): {"run.value": 2}}
    assert sorted(path.name for path in tmp_path.iterdir()) == ["a_1", "b_2"]


def test_failed_run_voids_only_its_own_item(tmp_path):
    outcome = gather(make, [("a", 1), ("b", None)], tmp_path)
    assert outcome["a", 1] == {"run.value": 1}
    assert isinstance(outcome["b", None], Void)
    with pytest.raises(spice.SpiceError, match="b found no operating point"):
        outcome["b", None]["run.value"]


def test_failed_run_raises_when_voids_are_not_kept(tmp_path):
    with pytest.raises(spice.SpiceError, match="no operating point"):
        gather(make, [("a", 1), ("b", None)], tmp_path, void=False)


def test_error_of_the_harness_is_never_a_void(tmp_path):
    with pytest.raises(ValueError):
        gather(make, [("a", -1)], tmp_path)


def test_row_failure_at_each_vddh_of_the_row():
    results = {("tx", "tt", vddh): {"tx.vod_mv": values} for vddh, values in
               ((3.135, [240, 300]), (3.3, [300, 310]), (3.465, [310, 460]))}
    failures = row_failures(results, "tx_swing", "tt")
    assert failures == ["tx.vod_mv = 240 at VDDH 3.135", "tx.vod_mv = 460 at VDDH 3.465"]


def test_row_failure_on_a_void_run_fails():
    results = {("tx", "tt", vddh): {"tx.vod_mv": [300]} for vddh in (3.135, 3.3)}
    results["tx", "tt", 3.465] = Void(spice.SpiceError("no operating point"))
    with pytest.raises(spice.SpiceError, match="no operating point"):
        row_failures(results, "tx_swing", "tt")


def test_sweep_runs_are_niced_and_the_caller_is_not(tmp_path):
    seen = gather(lambda folder, name: {"run.nice": spice.priority.nice}, [("a",), ("b",)], tmp_path)
    assert [figures["run.nice"] for figures in seen.values()] == [sweep.NICE, sweep.NICE]
    assert getattr(spice.priority, "nice", 0) == 0
