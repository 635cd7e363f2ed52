"""nenwakefilter measurements"""


class NenwakeFilterError(Exception):
    """Base of every error that a measurement command reports and exits on."""
