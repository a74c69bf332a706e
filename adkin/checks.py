import re
import sys
import tomllib
from pathlib import Path

# Accuracy gates fail CI when missed and can never stand on the pending list
SIGNOFF_GATES = {"arcs", "reference"}
OWN_GATES = {"constraint_unseen_points", "constraint_verification", "scaled_vs_direct",
             "mapping", "timed_paths", "kit_median"}

KEY = re.compile(r"^[A-Za-z0-9_.*-]+(:[^\s:]+)+$")


class CheckError(RuntimeError):
    pass


# PENDING LIST
def read_pending(path):
    if not path.is_file():
        raise CheckError(f"pending list {path} not found")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if not KEY.match(fields[0]) or len(fields) < 2 or not fields[1].strip():
            raise CheckError(f"{path}:{number}: not a row 'KEY reason': {line!r}")
        rows.append((number, fields[0], fields[1].strip()))
    return rows


def tool_cannot_run(key, reason):
    """A signoff bench that could not run at all (its item ends in /run) is no missed figure, and
    stands as a 'tool:' row while the project's own check stands in."""
    parts = key.split(":")
    return len(parts) == 3 and parts[2].endswith("/run") and "*" not in key and reason.startswith("tool:")


def gate_rows(rows):
    flagged = []
    for number, key, reason in rows:
        parts = key.split(":")
        if len(parts) >= 2 and parts[1] in SIGNOFF_GATES and not tool_cannot_run(key, reason):
            flagged.append((number, key, f"signoff's {parts[1]} is an accuracy gate"))
        elif OWN_GATES & set(re.split(r"[:/]", key)):
            flagged.append((number, key, "names one of the project's accuracy gates"))
    return flagged


def check_pending(path, out=None):
    out = out or sys.stdout
    rows = read_pending(path)
    print(f"signoff/pending: {len(rows)} rows", file=out)
    for _, key, reason in rows:
        print(f"  {key}  {reason}", file=out)
    flagged = gate_rows(rows)
    for number, key, why in flagged:
        print(f"FAIL {path}:{number}: {key} {why}; a missed gate leaves the part out instead", file=out)
    return 1 if flagged else 0


# CORNER COVERAGE
def load_config(path, root):
    """A signoff configuration with its includes, as one dict of corners, vars and rebuilt entries."""
    path = root / path
    if not path.is_file():
        raise CheckError(f"configuration {path} not found")
    data = tomllib.loads(path.read_text())
    merged = {"corner": [], "vars": {}, "rebuilt": []}
    include = data.get("include")
    for name in [include] if isinstance(include, str) else include or []:
        inner = load_config(name, root)
        merged["corner"] += inner["corner"]
        merged["vars"].update(inner["vars"])
        merged["rebuilt"] += inner["rebuilt"]
    merged["corner"] += data.get("corner", [])
    merged["vars"].update(data.get("vars", {}))
    merged["rebuilt"] += data.get("rebuilt", [])
    return merged


def _expand(pattern, variables):
    for name, value in variables.items():
        pattern = pattern.replace(f"${name}", value)
    if "$" in pattern:
        raise CheckError(f"unresolved variable in {pattern}")
    return pattern


def judged_libraries(root, configs=("signoff/adkin.toml", "signoff/adkin-ci.toml")):
    judged = set()
    for config in configs:
        data = load_config(config, root)
        for corner in data["corner"]:
            for pattern in corner.get("lib", []):
                judged |= set(root.glob(_expand(pattern, data["vars"])))
        for entry in data["rebuilt"]:
            judged |= set(root.glob(_expand(entry["committed"], data["vars"])))
    return judged


def check_corner_coverage(root, out=None):
    out = out or sys.stdout
    root = Path(root)
    committed = sorted((root / "liberty").rglob("*.lib"))
    if not committed:
        print(f"FAIL no committed library under {root / 'liberty'}", file=out)
        return 1
    judged = judged_libraries(root)
    unjudged = [path for path in committed if path not in judged]
    for path in unjudged:
        print(f"FAIL {path.relative_to(root)} belongs to no corner that signoff judges", file=out)
    if not unjudged:
        print(f"corners: all {len(committed)} committed libraries are judged by a signoff corner", file=out)
    return 1 if unjudged else 0
