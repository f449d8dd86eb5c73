"""Frame files: one npz an exposure, CDS codes with what they were taken at.

    codes       int (n_frames, n_pixels)   signal minus reset, counts
    exposure_e  float                      mean photo-electrons a pixel was set for, 0 dark
    corner      str                        process, supply and temperature corner
    count_uv    float                      one count at the column line, uV (3 mV / 64)
    code_max    int                        highest code; codes at or above it are clipped
    seed        int                        the model's seed for this exposure

write_frames checks what it writes; read_frames checks what it reads and raises a ValueError
that names the file and what is wrong with it.
"""

from __future__ import annotations

import os
import tempfile
import zipfile
from dataclasses import dataclass

import numpy as np

KEYS = ("codes", "exposure_e", "corner", "count_uv", "code_max", "seed")


@dataclass(frozen=True, eq=False)
class Frames:
    path: str
    codes: np.ndarray
    exposure_e: float
    corner: str
    count_uv: float
    code_max: int
    seed: int

    @property
    def name(self) -> str:
        return os.path.basename(self.path)


# ---- checks, shared by writer and reader
def _fail(path: str, what: str) -> None:
    raise ValueError(f"frame file {path}: {what}")


def _scalar(path: str, key: str, value: np.ndarray, kinds: str, kind_name: str) -> np.ndarray:
    if value.shape != ():
        _fail(path, f"{key} must be a single value, has shape {value.shape}")
    if value.dtype.kind not in kinds:
        _fail(path, f"{key} must be {kind_name}, has dtype {value.dtype}")
    return value


def _checked(path: str, arrays: dict[str, np.ndarray]) -> Frames:
    missing = [k for k in KEYS if k not in arrays]
    if missing:
        _fail(path, f"missing key {', '.join(missing)} (has {', '.join(sorted(arrays)) or 'none'})")
    extra = sorted(set(arrays) - set(KEYS))
    if extra:
        _fail(path, f"unexpected key {', '.join(extra)}")

    # codes
    codes = arrays["codes"]
    if codes.dtype.kind not in "iu":
        _fail(path, f"codes must be integers, has dtype {codes.dtype}")
    if codes.ndim != 2:
        _fail(path, f"codes must be (n_frames, n_pixels), has shape {codes.shape}")
    if codes.size == 0:
        _fail(path, f"codes is empty, shape {codes.shape}")
    if codes.shape[0] < 2:
        _fail(path, f"codes has {codes.shape[0]} frame; frame pairs need at least 2")
    if codes.shape[1] < 2:
        _fail(path, f"codes has {codes.shape[1]} pixel; a variance needs at least 2")

    # scalars
    exposure = _scalar(path, "exposure_e", arrays["exposure_e"], "fiu", "a number")
    corner = _scalar(path, "corner", arrays["corner"], "U", "a string")
    count_uv = _scalar(path, "count_uv", arrays["count_uv"], "fiu", "a number")
    code_max = _scalar(path, "code_max", arrays["code_max"], "iu", "an integer")
    seed = _scalar(path, "seed", arrays["seed"], "iu", "an integer")

    exposure_e, count = float(exposure), float(count_uv)
    if not np.isfinite(exposure_e) or exposure_e < 0:
        _fail(path, f"exposure_e must be finite and not negative, is {exposure_e}")
    if not np.isfinite(count) or count <= 0:
        _fail(path, f"count_uv must be finite and positive, is {count}")
    if not str(corner).strip():
        _fail(path, "corner is an empty string")
    return Frames(path=path, codes=codes, exposure_e=exposure_e, corner=str(corner),
                  count_uv=count, code_max=int(code_max), seed=int(seed))


# ---- writer
def write_frames(path: str, codes, exposure_e: float, corner: str, count_uv: float,
                 code_max: int, seed: int) -> Frames:
    """One exposure's frames to path (written whole, then moved in place)."""
    arrays = {"codes": np.asarray(codes), "exposure_e": np.asarray(exposure_e),
              "corner": np.asarray(corner), "count_uv": np.asarray(count_uv),
              "code_max": np.asarray(code_max), "seed": np.asarray(seed)}
    frames = _checked(str(path), arrays)
    folder = os.path.dirname(os.path.abspath(path))
    fd, tmp = tempfile.mkstemp(dir=folder, prefix=".frames-", suffix=".npz")
    try:
        with os.fdopen(fd, "wb") as fh:
            np.savez(fh, **arrays)
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise
    return frames


# ---- reader
def read_frames(path) -> Frames:
    """One exposure's frames from path, every key checked."""
    path = str(path)
    if not os.path.isfile(path):
        _fail(path, "no such file")
    if os.path.getsize(path) == 0:
        _fail(path, "empty file")
    if not zipfile.is_zipfile(path):
        _fail(path, "not an npz archive (truncated or not written by write_frames)")
    try:
        with np.load(path, allow_pickle=False) as npz:
            arrays = {k: npz[k] for k in npz.files}
    except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile) as exc:
        _fail(path, f"unreadable npz archive ({type(exc).__name__}: {exc})")
    for key, value in arrays.items():
        if not isinstance(value, np.ndarray):
            _fail(path, f"{key} is not a numpy array")
    return _checked(path, arrays)
