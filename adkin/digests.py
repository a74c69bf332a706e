import hashlib
import json
from pathlib import Path

MEASURE_PY = Path(__file__).with_name("measure.py")
VERIFY_PY = Path(__file__).with_name("verify.py")


def file_sha256(path) -> str:
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise FileNotFoundError(f"{path} cannot be read for its digest: {error}") from None


def table_sha256(index_1, index_2, values) -> str:
    """Of the numbers, not the text, so that a rewrite of the same table keeps its digest."""
    numbers = [[float(x) for x in index_1], [float(x) for x in index_2],
               [[float(x) for x in row] for row in values]]
    return hashlib.sha256(json.dumps(numbers).encode()).hexdigest()


def deck_sha256(deck_text: str, includes, ngspice_version: str) -> str:
    """Like the cache key, but each included file counts by its name and content, not its folder,
    so that a clone elsewhere or another PDK_ROOT gives the same digest."""
    digest = hashlib.sha256()

    def field(data: bytes) -> None:
        digest.update(len(data).to_bytes(8, "big"))
        digest.update(data)

    text = deck_text
    for path in includes:
        text = text.replace(str(path), Path(path).name)
    field(text.encode())
    field(str(len(includes)).encode())
    for path in includes:
        field(Path(path).name.encode())
        field(bytes.fromhex(file_sha256(path)))
    field(ngspice_version.encode())
    return digest.hexdigest()


def code_digests() -> dict:
    return {"measure_sha256": file_sha256(MEASURE_PY), "verify_sha256": file_sha256(VERIFY_PY)}
