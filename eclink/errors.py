# Error types


class EclinkError(Exception):
    """An error that ends a command with a message and a non-zero status."""


class KitError(EclinkError):
    pass


class SpiceError(EclinkError):
    pass
