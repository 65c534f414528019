import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

# accuracy checks: never pending, save a 'not built:' row while its bench is missing
ACCURACY_CHECKS = ("arcs", "reference")
ACCURACY_ROWS = ("unseen_tables", "mis_playback", "timed_paths", "ring_*", "kit_*", "corner_shift")
NOT_BUILT = "not built:"


class PendingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Configuration:
    name: str
    stem: str
    benches: frozenset
    specs: dict


def matches(pattern, name):
    """The sign-off command's key match: whole names, where only * is special."""
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def accuracy_row(name):
    return any(matches(pattern, name) for pattern in ACCURACY_ROWS)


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


def _expand(text, variables):
    return re.sub(r"\$\{(\w+)\}|\$(\w+)",
                  lambda found: str(variables.get(found[1] or found[2], found[0])), text)


def read_configuration(config):
    path = Path(config)
    data = tomllib.loads(path.read_text())
    includes = data.get("include", [])
    files = [data] + [tomllib.loads((path.resolve().parent.parent / include).read_text())
                      for include in ([includes] if isinstance(includes, str) else includes)]

    # included files add up, as in the sign-off command
    names = [part["name"] for part in files if "name" in part]
    name = names[0] if names else "main" if path.stem == "signoff" else path.stem
    name = _expand(name, data.get("vars", {}))
    benches = frozenset(bench["name"] for part in files for bench in part.get("bench", []))
    specs = {spec["name"]: spec["figure"].split(".", 1)[0] for part in files for spec in part.get("spec", [])}
    return Configuration(name, path.stem, benches, specs)


def covered(key, configuration):
    """The accuracy checks and specification rows that a key covers, as (check, item) pairs.

    A row without an item covers its whole check, and a row whose name matches
    neither the configuration's name nor its file's stem is the project's own."""
    name, check, item = (key.split(":", 2) + ["", ""])[:3]
    if not (matches(name, configuration.name) or name == configuration.stem):
        return []
    if check in ACCURACY_CHECKS:
        return [(check, item or "*")]
    if check != "spec":
        return []
    pattern = item or "*"
    if "*" not in pattern and accuracy_row(pattern) and pattern not in configuration.specs:
        return [("spec", pattern)]
    return [("spec", spec) for spec in configuration.specs if accuracy_row(spec) and matches(pattern, spec)]


def accuracy_rows(rows, config):
    """The rows that wrongly hold an accuracy check, each with the covered item and why it is wrong."""
    configuration = read_configuration(config)
    wrong = []
    for number, key, reason in rows:
        for check, item in covered(key, configuration):
            where = f"{check}:{item}"
            if check in ACCURACY_CHECKS:
                wrong.append((number, key, f"covers {where}, an accuracy gate that is never pending"))
            elif not reason.startswith(NOT_BUILT):
                wrong.append((number, key, f"covers {where}, an accuracy row that may stand only as 'not built:'"))
            elif item not in configuration.specs:
                wrong.append((number, key, f"no specification row {item} in the configuration"))
            elif configuration.specs[item] in configuration.benches:
                wrong.append((number, key, f"covers {where}, whose bench {configuration.specs[item]} exists, "
                                           "so the row is built and must pass"))
    return wrong


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) != 2:
        print("usage: python -m icon_drift.pending PENDING CONFIG", file=sys.stderr)
        return 2
    try:
        rows = read_rows(argv[0])
        wrong = accuracy_rows(rows, argv[1])
    except (OSError, PendingError, tomllib.TOMLDecodeError, KeyError, TypeError, AttributeError) as error:
        print(f"pending check failed: {error}", file=sys.stderr)
        return 1
    for number, key, reason in wrong:
        print(f"{argv[0]}:{number}: {key}: {reason}", file=sys.stderr)
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main())
