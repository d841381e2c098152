# ==============================================================================
# __init__.py  Measurement code of the ginslice-frontend benches
# ==============================================================================


class MeasureError(Exception):
    """A bench figure that cannot be computed from the simulation data."""
