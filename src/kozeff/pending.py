import re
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


# listed test misses
TEST_ROW = "kozeff:test:"
_DEFINITION = re.compile(r"^(?:async\s+)?def\s+(test_\w+)\s*\(")


def expected_failures(folder):
    """Every test under folder that is marked xfail, as FILE::TEST. A marker that is not a decorator of one test
    function (a module's pytestmark, a parameter's marks) cannot be matched to a row, so it fails."""
    folder = Path(folder)
    if not folder.is_dir():
        raise PendingError(f"missing test folder {folder}")
    found = []
    for path in sorted(folder.rglob("test_*.py")):
        lines = path.read_text().splitlines()
        for number, line in enumerate(lines, 1):
            if re.match(r"^\s*pytestmark\s*=.*xfail", line) or re.search(r"\bmarks\s*=[^#]*\bpytest\.mark\.xfail", line):
                raise PendingError(f"{path}:{number}: an xfail marker that is not a test's own decorator")
            if not re.match(r"^\s*@pytest\.mark\.xfail\b", line):
                continue
            following = next((text for text in lines[number:] if not text.startswith((" ", "@", ")")) and text.strip()),
                             "")
            match = _DEFINITION.match(following)
            if not match:
                raise PendingError(f"{path}:{number}: the xfail marker is not followed by a test function")
            found.append(f"{path.relative_to(folder).as_posix()}::{match[1]}")
    return found


def check_tests(found, folder):
    """Refuse an expected failure without its row, and a row whose test is no longer marked."""
    marked = {TEST_ROW + name for name in expected_failures(folder)}
    listed = {key for key in found if key.startswith(TEST_ROW)}
    problems = [f"test {key[len(TEST_ROW):]} is marked xfail and has no row {key}" for key in sorted(marked - listed)]
    problems += [f"row {key} names no test marked xfail" for key in sorted(listed - marked)]
    if problems:
        raise PendingError("; ".join(problems))


def main(path, tests=None):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"missing {path}")
    found = check(path.read_text(), str(path))
    check_tests(found, tests or path.resolve().parents[1] / "tests")
    print(f"signoff/pending: {len(found)} open rows" if path.name == "pending" else f"{path}: {len(found)} open rows")
    for key, reason in found.items():
        print(f"  {key:42s} {reason}")
    return found
