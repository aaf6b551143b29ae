import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from ufleak import paths  # noqa: E402

paths.set_root(ROOT)


@pytest.fixture
def project(tmp_path):
    """A copy of the project's inputs, with the copy as the project folder."""
    for folder in ("cells", "conditions", "signoff", "sta"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    paths.set_root(tmp_path)
    yield tmp_path
    paths.set_root(ROOT)
