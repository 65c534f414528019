import json
import zipfile
import zlib
from pathlib import Path

import numpy as np


class SurrogateError(RuntimeError):
    pass


class Store:
    """The committed surrogate: named arrays and a JSON description in one .npz."""

    def __init__(self, meta=None, arrays=None):
        self.meta = meta or {}
        self.arrays = arrays or {}

    def save(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_suffix(".partial.npz")
        payload = dict(self.arrays)
        payload["meta"] = np.array(json.dumps(self.meta, sort_keys=True))
        np.savez_compressed(temporary, **payload)
        temporary.replace(path)

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise SurrogateError(f"no surrogate file at {path}; run make library or make sample")
        try:
            data = np.load(path, allow_pickle=False)
            if not isinstance(data, np.lib.npyio.NpzFile):
                raise ValueError("not an npz archive")
            with data:
                arrays = {key: data[key] for key in data.files if key != "meta"}
                meta = json.loads(str(data["meta"]))
        except (OSError, ValueError, KeyError, zipfile.BadZipFile, zlib.error, EOFError) as error:
            raise SurrogateError(f"{path} is not a surrogate file: {error}") from None
        return cls(meta, arrays)
