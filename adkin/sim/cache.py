import hashlib
import json
import math
import os
import re
import tempfile
from pathlib import Path

from adkin.sim.ngspice import PointResult

KEY = re.compile(r"[0-9a-f]{64}")


class CacheError(Exception):
    pass


def deck_key(deck_text: str, includes, ngspice_version: str) -> str:
    digest = hashlib.sha256()

    # Every field is length-prefixed so that no two inputs share a byte stream.
    def field(data: bytes) -> None:
        digest.update(len(data).to_bytes(8, "big"))
        digest.update(data)

    field(deck_text.encode())
    field(str(len(includes)).encode())
    for path in includes:
        try:
            content = Path(path).read_bytes()
        except OSError as error:
            raise FileNotFoundError(f"include file {path} cannot be read for the cache key: {error}") from None
        field(str(path).encode())
        field(hashlib.sha256(content).digest())
    field(ngspice_version.encode())
    return digest.hexdigest()


class Cache:
    def __init__(self, root):
        self.root = Path(root)

    def _path(self, key: str) -> Path:
        if KEY.fullmatch(key) is None:
            raise ValueError(f"cache key {key!r} is not a SHA-256 hex digest")
        return self.root / f"{key}.json"

    def get(self, key: str) -> dict[int, dict[str, float]] | None:
        path = self._path(key)
        if not path.exists():
            return None
        try:
            entry = json.loads(path.read_text())
            if entry["key"] != key:
                raise ValueError(f"holds key {entry['key']}")
            results = {}
            for index, values in entry["points"].items():
                if not values or not all(isinstance(name, str) and type(value) is float and math.isfinite(value)
                                         for name, value in values.items()):
                    raise ValueError(f"point {index} has no values or a value that is not a finite float")
                results[int(index)] = dict(values)
            if not results:
                raise ValueError("no points")
        except KeyError as error:
            raise CacheError(f"garbled cache file {path}: missing field {error}") from None
        except (OSError, ValueError, TypeError, AttributeError) as error:
            raise CacheError(f"garbled cache file {path}: {error}") from None
        return results

    def put(self, key: str, results: dict[int, PointResult]) -> Path:
        path = self._path(key)
        if not results:
            raise ValueError("refusing to cache a deck with no points")
        failed = sorted(index for index, point in results.items() if not point.ok)
        if failed:
            raise ValueError(f"refusing to cache a deck with failed points {failed}")
        entry = {"key": key, "points": {str(index): point.values for index, point in sorted(results.items())}}

        # Write then rename, so a reader in another thread never sees half a file.
        self.root.mkdir(parents=True, exist_ok=True)
        with tempfile.NamedTemporaryFile("w", dir=self.root, suffix=".tmp", delete=False) as handle:
            json.dump(entry, handle, indent=1, sort_keys=True)
        os.replace(handle.name, path)
        return path
