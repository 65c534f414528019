import fnmatch
import sys
import tomllib
from pathlib import Path

# accuracy checks: never pending, save a 'not built:' row while its bench is missing
ACCURACY_CHECKS = ("arcs", "reference")
ACCURACY_ROWS = ("unseen_tables", "mis_playback", "timed_paths", "ring_*", "kit_*", "corner_shift")
NOT_BUILT = "not built:"


class PendingError(RuntimeError):
    pass


def read_rows(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2 or ":" not in parts[0]:
            raise PendingError(f"{path}:{number}: a row is a key and a reason: {line.strip()!r}")
        rows.append((number, parts[0], parts[1].strip()))
    return rows


def _configuration(config):
    data = tomllib.loads(Path(config).read_text())
    benches = {bench["name"] for bench in data.get("bench", [])}
    include = data.get("include")
    specs = {}
    if include:
        locked = tomllib.loads((Path(config).resolve().parent.parent / include).read_text())
        specs = {spec["name"]: spec["figure"].split(".", 1)[0] for spec in locked.get("spec", [])}
    return benches, specs


def accuracy_rows(rows, config):
    """The rows that wrongly hold an accuracy check, each with the reason it is wrong."""
    benches, specs = _configuration(config)
    wrong = []
    for number, key, reason in rows:
        parts = key.split(":")
        check = parts[1] if len(parts) > 1 else ""
        item = parts[2] if len(parts) > 2 else ""
        if check in ACCURACY_CHECKS:
            wrong.append((number, key, f"the {check} check is an accuracy gate and is never pending"))
            continue
        if check != "spec" or not any(fnmatch.fnmatch(item, pattern) for pattern in ACCURACY_ROWS):
            continue
        if not reason.startswith(NOT_BUILT):
            wrong.append((number, key, "an accuracy row may stand only as 'not built:'"))
            continue
        bench = specs.get(item)
        if bench is None:
            wrong.append((number, key, f"no specification row {item} in the locked limits"))
        elif bench in benches:
            wrong.append((number, key, f"its bench {bench} exists, so the row is built and must pass"))
    return wrong


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) != 2:
        print("usage: python -m icon_drift.pending PENDING CONFIG", file=sys.stderr)
        return 2
    try:
        rows = read_rows(argv[0])
        wrong = accuracy_rows(rows, argv[1])
    except (OSError, PendingError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"pending check failed: {error}", file=sys.stderr)
        return 1
    for number, key, reason in wrong:
        print(f"{argv[0]}:{number}: {key}: {reason}", file=sys.stderr)
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main())
