"""Ring figures of the resonator from the ring.data and startup.values that benches/ring.sp wrote in its run folder."""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from midtank import post  # noqa: E402
from midtank.errors import MidtankError  # noqa: E402
from midtank.spec import Spec  # noqa: E402


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ring_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        # Under mismatch each sample has its own state at rest, so it starts with a small ring of its own; the
        # recursion takes any ring with its constant, and only the common mode must have settled.
        startup = post.startup_report(Path(folder) / "startup.values", differential=None)
        fit = post.ring(Path(folder) / "ring.data", Spec().fs)
    except MidtankError as error:
        print(f"ring_post: {error}", file=sys.stderr)
        return 1
    print(f"f0_error_pct = {fit.f0_error_pct:.4f}")
    print(f"q = {fit.q:.2f}")
    if fit.r > 1:
        print(f"fit: the ringing grows (r = {fit.r:.6f})")
    print(f"fit: residual {fit.residual * 1e6:.2f} uV, ln r {math.log(fit.r):.3g} +- {fit.log_r_error:.2g}, "
          f"{fit.samples} samples of each output")
    print(startup)
    return 0


if __name__ == "__main__":
    sys.exit(main())
