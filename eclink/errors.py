# Error types


class EclinkError(Exception):
    """An error that ends a command with a message and a non-zero status."""


class KitError(EclinkError):
    pass


class SpiceError(EclinkError):
    pass


class ReportError(EclinkError):
    """An error after part of a report was made: the command prints that part first, then the error."""

    def __init__(self, report, error):
        super().__init__(str(error))
        self.report = report
