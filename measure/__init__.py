# ============================================================================
# __init__.py          measurements of the mixer benches
# ============================================================================

RF_FREQUENCY = 868.5e6
LO_FREQUENCY = 866.5e6
IF_FREQUENCY = 2.0e6


class MeasureError(Exception):
    """A figure that cannot be measured from its input."""
