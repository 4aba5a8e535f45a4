# ------------------------------------------------------------------------
# noise.py    sampled input noise of hpf1, for signoff
# ------------------------------------------------------------------------

import sys
from pathlib import Path

# The tree's own package, which a planted fault may have patched
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from apuzel.sim import bench, noise    # noqa: E402

if __name__ == "__main__":
    sys.exit(bench.command("noise", noise.measure))
