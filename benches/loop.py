# ------------------------------------------------------------------------
# loop.py    loop gain of hpf1 in both phases, for signoff
# ------------------------------------------------------------------------

import sys
from pathlib import Path

# The tree's own package, which a planted fault may have patched
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from apuzel.gmid.raw import RawError            # noqa: E402
from apuzel.sim import bench, loop              # noqa: E402
from apuzel.sim.netlist import NetlistError     # noqa: E402


def main() -> int:
    try:
        conditions = bench.from_environment()
        figures = loop.measure(conditions, bench.load_operating())
    except (bench.BenchError, NetlistError, RawError, OSError, KeyError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    bench.report("", figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
