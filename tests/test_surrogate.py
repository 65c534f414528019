import numpy as np
import pytest

from icon_drift.surrogate import Store, SurrogateError


def test_store_round_trip(tmp_path):
    meta = {"generator": "test", "design_mv_mv_um": [[65.0, -65.0, 0.012]]}
    arrays = {"a/b/0": np.arange(12.0).reshape(3, 4), "c": np.array([1.5, -2.5])}
    Store(meta, arrays).save(tmp_path / "library.npz")
    loaded = Store.load(tmp_path / "library.npz")
    assert loaded.meta == meta
    assert set(loaded.arrays) == set(arrays)
    for name, array in arrays.items():
        assert np.array_equal(loaded.arrays[name], array)
    assert [p.name for p in tmp_path.iterdir()] == ["library.npz"]


def test_store_missing(tmp_path):
    with pytest.raises(SurrogateError):
        Store.load(tmp_path / "absent.npz")


def test_store_random_bytes(tmp_path):
    target = tmp_path / "garbled.npz"
    target.write_bytes(np.random.default_rng(3).bytes(512))
    with pytest.raises(SurrogateError):
        Store.load(target)


def test_store_without_meta(tmp_path):
    target = tmp_path / "bare.npz"
    np.savez(target, values=np.arange(3.0))
    with pytest.raises(SurrogateError):
        Store.load(target)


def test_store_truncated(tmp_path):
    target = tmp_path / "library.npz"
    Store({"a": 1}, {"x": np.arange(100.0)}).save(target)
    target.write_bytes(target.read_bytes()[:200])
    with pytest.raises(SurrogateError):
        Store.load(target)


def test_store_plain_array(tmp_path):
    target = tmp_path / "library.npz"
    with target.open("wb") as handle:
        np.save(handle, np.arange(3.0))
    with pytest.raises(SurrogateError):
        Store.load(target)
