from pathlib import Path


class MidtankError(Exception):
    """A problem with the user's input or set-up, reported without a traceback."""


def read_text(path: str | Path, what: str) -> str:
    """A text file's contents; a missing file, a folder or a file that is not text fails, naming what it is."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise MidtankError(f"{what} {path} does not exist") from None
    except IsADirectoryError:
        raise MidtankError(f"{what} {path} is a folder") from None
    try:
        text = data.decode()
    except UnicodeDecodeError:
        raise MidtankError(f"{what} {path} is not text") from None
    if "\x00" in text:
        raise MidtankError(f"{what} {path} is not text")
    return text
