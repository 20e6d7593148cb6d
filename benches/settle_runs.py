"""Settle bench of the resonator as three ngspice runs at once.

benches/settle.sp holds three transients of the same stimulus, each after a line '* RUN k'. signoff runs
this script once a corner (a [[bench]] with command =). It writes one deck a run into its own folder under
$SIGNOFF_DIR, each with signoff's header ($SIGNOFF_HEADER) and netlist ($SIGNOFF_NETLIST) and one ngspice
thread, starts the three together, joins the values they write into $SIGNOFF_DIR/settle.values and prints
the figures of benches/settle_post.py. Any run that exits non-zero, stops its transient or fails a
measure fails the bench. The same deck runs its three transients one after the other under
`ngspice -b` or as a plain deck.
"""
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from midtank.errors import MidtankError  # noqa: E402

DECK = Path(__file__).resolve().parent / "settle.sp"
RUNS = 3
MARK = "* RUN "
# Lines of an ngspice log that void a run, as an error voids a deck that signoff runs itself.
VOIDING = ("error", "aborted", "timestep too small", "no such vector")


def split(text: str, header: str, netlist: str) -> list[str]:
    """One deck a run: the circuit, the control lines before the first run, and that run's block."""
    head, found, rest = text.partition("\n.control\n")
    if not found:
        raise MidtankError("the settle deck has no .control section")
    control, found, _ = rest.partition("\n.endc")
    if not found:
        raise MidtankError("the settle deck's .control section has no .endc")
    lines = (control + "\n").splitlines(keepends=True)
    starts = [index for index, line in enumerate(lines) if line.startswith(MARK)]
    if len(starts) != RUNS:
        raise MidtankError(f"the settle deck has {len(starts)} runs marked '{MARK.strip()}', not {RUNS}")
    common = "".join(lines[:starts[0]])
    blocks = ["".join(lines[start:end]) for start, end in zip(starts, starts[1:] + [len(lines)])]
    decks = []
    for number, block in enumerate(blocks):
        transients = block.count("\ntran ")
        if transients != 1:
            raise MidtankError(f"run {number} of the settle deck holds {transients} transients, not one")
        decks.append(f"* settle bench, run {number} of {RUNS}\n.include {header}\n.include {netlist}\n{head}\n"
                     f".control\n{common}{block}.endc\n.end\n")
    return decks


def voided(log: str) -> str | None:
    """The first line of an ngspice log that voids its run, or None."""
    for line in log.splitlines():
        if any(word in line.lower() for word in VOIDING):
            return line.strip()
    return None


def run(folder: Path, header: str, netlist: str, deck: Path = DECK) -> Path:
    """Runs the three decks at once in folder/run0 to run2 and joins their values; returns the file."""
    decks = split(deck.read_text(), header, netlist)
    started = []
    for number, text in enumerate(decks):
        place = folder / f"run{number}"
        place.mkdir(parents=True, exist_ok=True)
        (place / "settle.values").unlink(missing_ok=True)
        (place / "run.sp").write_text(text)
        log = open(place / "run.log", "w")
        started.append((place, log, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=place, stdout=log,
                                                     stderr=subprocess.STDOUT)))
    problems = []
    for place, log, process in started:
        code = process.wait()
        log.close()
        text = (place / "run.log").read_text(errors="replace")
        if code:
            problems.append(f"{place.name}: ngspice exited with {code}")
        elif (line := voided(text)) is not None:
            problems.append(f"{place.name}: {line}")
        elif not (place / "settle.values").is_file():
            problems.append(f"{place.name}: no settle.values")
    if problems:
        raise MidtankError("; ".join(problems) + f" (see {folder}/run*/run.log)")
    joined = folder / "settle.values"
    joined.write_text("".join((place / "settle.values").read_text() for place, _, _ in started))
    return joined


def main() -> int:
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"settle_runs: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        run(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except MidtankError as error:
        print(f"settle_runs: {error}", file=sys.stderr)
        return 1
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import settle_post  # noqa: E402  (the post script of the single deck, reading $SIGNOFF_DIR)
    return settle_post.main()


if __name__ == "__main__":
    sys.exit(main())
