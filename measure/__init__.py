from .codes import CODE_MAX, read_codes
from .linearity import dnl_from_histogram, endpoint_error_lsb, endpoint_gain_error_pct
from .spectrum import sndr_db

__all__ = ["CODE_MAX", "read_codes", "endpoint_error_lsb", "endpoint_gain_error_pct", "dnl_from_histogram", "sndr_db"]
