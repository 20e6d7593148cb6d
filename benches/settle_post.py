"""Settling errors of both integrators: reads the settle.values and startup.values that benches/settle.sp wrote in its run folder."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from midtank import post  # noqa: E402
from midtank.errors import MidtankError  # noqa: E402


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("settle_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        startup = post.startup_report(Path(folder) / "startup.values")
        first, second = post.settle(Path(folder) / "settle.values", post.SETTLE_STEP, post.SETTLE_LEAST,
                                    post.SETTLE_SWING)
    except MidtankError as error:
        print(f"settle_post: {error}", file=sys.stderr)
        return 1
    errors = {}
    for stage, transfer in ((1, first), (2, second)):
        errors[f"integrator {stage}"] = transfer.error
        print(f"int{stage}_error_pct = {transfer.error * 100:.6g}")
        print(f"int{stage}_transfer_mv = {transfer.step * 1e3:.3f}")
    name, value = post.worst(errors)
    print(f"worst: {name} at {value * 100:.6g} %")
    print(startup)
    return 0


if __name__ == "__main__":
    sys.exit(main())
