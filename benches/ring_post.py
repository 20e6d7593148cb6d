"""Ring fit of the resonator: reads ring.data that benches/ring.sp wrote in its run folder."""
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
    path = Path(folder) / "ring.data"
    try:
        fit = post.ring(path, Spec().fs)
    except MidtankError as error:
        if "does not decay" not in str(error):
            print(f"ring_post: {error}", file=sys.stderr)
            return 1
        # A resonator that oscillates still has an f0; its Q comes out negative and fails the Q row.
        try:
            fit = post.ring(path, Spec().fs, growing=True)
        except MidtankError as again:
            print(f"ring_post: {again}", file=sys.stderr)
            return 1
        print(f"fit: the ringing grows (r = {fit.r:.6f})")
    print(f"f0_error_pct = {fit.f0_error_pct:.4f}")
    print(f"q = {fit.q:.2f}")
    print(f"fit: amplitude {fit.amplitude * 1e3:.2f} mV, offset {fit.offset * 1e3:.3f} mV, "
          f"residual {fit.residual * 1e6:.2f} uV, {fit.kept} samples kept")
    return 0


if __name__ == "__main__":
    sys.exit(main())
