# ---------------------------------------------------------------------------
# __init__.py  product measurement code of the Anser receiver
# ---------------------------------------------------------------------------

from anser.waveform import MeasurementError, read_table
