import re
import sys
from pathlib import Path

from . import paths


# Accuracy gates may stand on the list only as parts not built yet, never as a miss
ACCURACY = re.compile(r"(^|:)(reference|unseen|timed_path|arcs)(:|/|$)")
NOT_BUILT = "not built yet"


class PendingError(ValueError):
    pass


def read(path=None):
    """(key, reason) per row; a row with no reason is refused."""
    path = Path(path or paths.ROOT / "signoff" / "pending")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2 or not re.fullmatch(r"[\w*.\-]+(:[^\s:]+)+", parts[0]):
            raise PendingError(f"{path}:{number}: '{text}' is not a key followed by its reason")
        rows.append((parts[0], parts[1].strip()))
    return rows


def accuracy_misses(rows):
    """Rows that hold an accuracy gate as a miss rather than as a part not built yet."""
    return [(key, reason) for key, reason in rows
            if ACCURACY.search(key) and not reason.startswith(NOT_BUILT)]


def listed(rows, key):
    return any(row_key == key or row_key.endswith(":" + key) for row_key, _ in rows)


def main(argv=None):
    path = (argv or sys.argv[1:] or [None])[0]
    try:
        rows = read(path)
    except (PendingError, FileNotFoundError) as error:
        print(f"pending: {error}")
        return 1
    misses = accuracy_misses(rows)
    for key, reason in misses:
        print(f"pending: accuracy gate on the list as a miss: {key}  {reason}")
    print(f"pending: {len(rows)} rows, {len(misses)} accuracy gates listed as a miss")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
