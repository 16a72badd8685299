# --------------------------------------------------------------------------
# errors.py   base error of the bench
# --------------------------------------------------------------------------


class GuardsigError(Exception):
    """An error that a command reports as its message, without a traceback."""


class ConfigError(GuardsigError):
    """A configuration file that cannot be read as the bench's settings."""
