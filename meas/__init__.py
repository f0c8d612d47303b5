# ============================================================================
# __init__.py    legato-radix waveform measurements
# ============================================================================


class MeasurementError(ValueError):
    """A waveform or log that cannot give the figure asked for."""
