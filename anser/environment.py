# ---------------------------------------------------------------------------
# environment.py  corner settings handed to a bench
# ---------------------------------------------------------------------------

import os
from pathlib import Path

from anser.waveform import MeasurementError


def corner():
    """Run folder, LO frequency (Hz) and supply (V) of the run. The sign-off tool
    sets them; a missing or unreadable one raises."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        freq = float(os.environ["SIGNOFF_FLO_MHZ"]) * 1e6
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        raise MeasurementError(f"{error.args[0]} is not set; run the bench through signoff") from None
    except ValueError as error:
        raise MeasurementError(f"a corner setting is not a number: {error}") from None
    return folder, freq, vdd
