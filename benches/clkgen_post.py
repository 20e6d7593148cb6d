import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from midtank import clkgen, timing  # noqa: E402
from midtank.errors import MidtankError  # noqa: E402
from midtank.spec import Spec  # noqa: E402


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("clkgen_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        # the deck measures one period after half a period of start-up
        fs = Spec().fs
        figures = timing.bench(folder, clkgen.LOADS, fs, 0.5 / fs)
    except MidtankError as error:
        print(f"clkgen_post: {error}", file=sys.stderr)
        return 1
    for name in ("nonoverlap", "order", "active", "lag"):
        print(f"{name}_ns = {getattr(figures, name) * 1e9:.4f}")
    for name, where in figures.where.items():
        print(f"worst {name}: {where}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
