class Stop(Exception):
    """An input or run that stops a command, which prints the message and exits with status 2."""
