# ----------------------------------------------------------------------------
# conftest.py                  import paths of the project's scripts
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for folder in ("cells", "benches", "rtl", "doc", "doc/plots", "flow"):
    sys.path.insert(0, str(ROOT / folder))
