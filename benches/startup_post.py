"""Start-up check of a resonator bench: reads the startup.values that benches/startup/check.sp wrote in its run folder."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from midtank import post  # noqa: E402
from midtank.errors import MidtankError  # noqa: E402


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("startup_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        # The mean supply current and the saturation margins take any differential start.
        print(post.startup_report(Path(folder) / "startup.values", differential=None))
    except MidtankError as error:
        print(f"startup_post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
