# ----------------------------------------------------------------------------
# conftest.py                  import paths and the Icarus bench image
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
for folder in ("cells", "benches", "rtl", "doc", "doc/plots", "flow"):
    sys.path.insert(0, str(ROOT / folder))


def icarus_image(tmp_path_factory, bench):
    """A compiled image of one bench around the controller RTL."""
    import subprocess
    image = tmp_path_factory.mktemp(Path(bench).stem) / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / bench),
                    str(ROOT / "rtl/sunretainsram_ctrl.sv")], check=True, capture_output=True)
    return image
