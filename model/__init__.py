from .agreement import agreement_pct
from .linear import bandwidth, gain_code, kvco_estimate, loop_figures, open_loop, phase_margin
from .loop import Controls, Loop
from .params import BANDS, GAIN_CODES, Params, gain, nominal
from .reference import Reference

__all__ = ["BANDS", "GAIN_CODES", "Controls", "Loop", "Params", "Reference", "agreement_pct", "bandwidth", "gain",
           "gain_code", "kvco_estimate", "loop_figures", "nominal", "open_loop", "phase_margin"]
