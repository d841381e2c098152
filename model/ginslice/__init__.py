# ==============================================================================
# __init__.py  Measurement code of the ginslice-frontend benches
# ==============================================================================


class MeasureError(Exception):
    """A bench figure that cannot be computed from the simulation data."""


def attempt(function, *arguments):
    """The figure that function gives, or the MeasureError that stopped it.

    The other figures of a run are still printed when one of them cannot be
    measured, so a row that judges them still sees a value.
    """
    try:
        return function(*arguments)
    except MeasureError as error:
        return error
