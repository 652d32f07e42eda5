from pathlib import Path

ACCURACY_GATES = ("kozeff:stage-model:held-out", "kozeff:opensta:path", "kozeff:kit-median")


class PendingError(Exception):
    pass


def rows(text, source="signoff/pending"):
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        reason = parts[1].strip() if len(parts) > 1 else ""
        if len(reason.split()) < 3:
            raise PendingError(f"{source}:{number}: {parts[0]} needs a reason of three words or more")
        if parts[0] in found:
            raise PendingError(f"{source}:{number}: {parts[0]} is listed twice")
        found[parts[0]] = reason
    return found


def check(text, source="signoff/pending"):
    """The rows, after refusing an accuracy gate that stands as an unmet figure."""
    found = rows(text, source)
    for key, reason in found.items():
        if key in ACCURACY_GATES and not reason.startswith("not built yet"):
            raise PendingError(f"{source}: accuracy gate {key} stands as unmet ({reason}); it must pass instead")
    return found


def main(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"missing {path}")
    found = check(path.read_text(), str(path))
    print(f"signoff/pending: {len(found)} open rows" if path.name == "pending" else f"{path}: {len(found)} open rows")
    for key, reason in found.items():
        print(f"  {key:42s} {reason}")
    return found
