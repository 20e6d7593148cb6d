class MidtankError(Exception):
    """A problem with the user's input or set-up, reported without a traceback."""
