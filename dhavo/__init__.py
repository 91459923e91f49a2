# =====================================================================
# __init__.py            Dhavo measurement package
# =====================================================================


class MeasureError(ValueError):
    """A figure that cannot be measured from the data given."""
