"""The project's one user-facing error type."""


class IbrisError(Exception):
    """A problem the user can fix (bad input file, unknown name, missing result).

    The CLI prints it as a single line ``ibris: error: <message>`` and exits with 2,
    so messages must be one line and name the file / row / field involved.
    """
