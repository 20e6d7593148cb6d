import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from midtank import tables
from midtank.errors import MidtankError
from midtank.spice import Corner


def timed(label: str, function) -> None:
    start = time.perf_counter()
    function()
    print(f"{label:<36} {time.perf_counter() - start:6.3f} s")


def main() -> int:
    parser = argparse.ArgumentParser(description="Times vectorised gm/ID lookups at random points.")
    parser.add_argument("--root", default="build/tables", help="table folder (default build/tables)")
    parser.add_argument("--points", type=int, default=100_000)
    args = parser.parse_args()

    try:
        start = time.perf_counter()
        table_set = tables.load("sky130", Corner("tt", 27), Path(args.root))
        print(f"{'load tt_27C':<36} {time.perf_counter() - start:6.3f} s")
    except MidtankError as error:
        print(f"lookup benchmark: {error}", file=sys.stderr)
        return 2

    random = np.random.default_rng(1)
    count = args.points
    lengths = np.exp(random.uniform(np.log(0.15), np.log(4.0), count))
    vds = random.uniform(0.1, 1.8, count)
    vsb = random.uniform(0.0, 0.9, count)
    vgs = random.uniform(0.0, 1.8, count)
    gm_id = random.uniform(5.0, 15.0, count)

    print(f"{count} points per lookup")
    for device in (table_set.nfet, table_set.pfet):
        current = device.lookup("id", lengths, vds, vsb, vgs=vgs)
        timed(f"{device.name} gm at VGS", lambda: device.lookup("gm", lengths, vds, vsb, vgs=vgs))
        timed(f"{device.name} gds at gm/ID", lambda: device.lookup("gds", lengths, vds, vsb, gm_id=gm_id))
        timed(f"{device.name} gamma at VGS", lambda: device.lookup("gamma", lengths, vds, vsb, vgs=vgs))
        timed(f"{device.name} VGS for ID/W", lambda: device.vgs_for_current(current, lengths, vds, vsb))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
