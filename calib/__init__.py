# ============================================================================
# __init__.py    legato-radix blind calibration engine
# ============================================================================


class CalibrationError(ValueError):
    """A decision record that cannot give a trustworthy set of weights."""
