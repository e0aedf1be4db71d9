class CheckError(RuntimeError):
    """A check that cannot run; it never passes."""
