"""Time-domain model of the DLL loop, edge by edge, for the controller's RTL to close around."""

from .clock import CodePath, Divider, Reference
from .detectors import Activity, Bbpd, Fld, bbpd_early, fld_decision, tap_reads_high
from .fit import fit_bands, fit_params, step_time_constant_ns
from .line import Line, Taps
from .loop import Edge, Loop
from .params import BandTable, LoopParams, params_from_dict, params_to_dict, typical_bands
from .regulator import Regulator

__all__ = ["Activity", "BandTable", "Bbpd", "CodePath", "Divider", "Edge", "Fld", "Line", "Loop", "LoopParams",
           "Reference", "Regulator", "Taps", "bbpd_early", "fit_bands", "fit_params", "fld_decision",
           "params_from_dict", "params_to_dict", "step_time_constant_ns", "tap_reads_high", "typical_bands"]
