"""Small-signal model of the RAJAH-BALUN LNA: gain, balance and noise over the band."""
from .figures import band_figures
from .lna import BAND, Response, response
from .mismatch import Sweep, sweep
from .opfile import OpFileError, OperatingPoint, read_op

__all__ = ["BAND", "OpFileError", "OperatingPoint", "Response", "Sweep", "band_figures",
           "read_op", "response", "sweep"]
