from .checks import MeasureError
from .wave import read_wrdata, crossings, sample
from .spectrum import amplitude, harmonics, hd3_dbc, gain_db
from .loop import phase_margin, least
from .settle import settle_time
from .code import decode, done_events, held
from .response import cutoff, attenuation_db, integrated_noise, worst_error_pct

__all__ = ["MeasureError", "read_wrdata", "crossings", "sample", "amplitude", "harmonics", "hd3_dbc", "gain_db",
           "phase_margin", "least", "settle_time", "decode", "done_events", "held",
           "cutoff", "attenuation_db", "integrated_noise", "worst_error_pct"]
