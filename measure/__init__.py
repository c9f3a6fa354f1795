from .codes import CODE_MAX, read_codes, read_transitions
from .linearity import dnl_from_histogram, dnl_from_transitions, endpoint_error_lsb, endpoint_gain_error_pct
from .spectrum import sndr_db

__all__ = ["CODE_MAX", "read_codes", "read_transitions", "endpoint_error_lsb", "endpoint_gain_error_pct",
           "dnl_from_histogram", "dnl_from_transitions", "sndr_db"]
