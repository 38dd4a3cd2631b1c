"""Khafil's model: the Tow-Thomas biquad around its two real OTAs, fitted from block simulations."""
from .calibration import Replica, Terms, read_table
from .description import describe, from_description
from .filter import BOLTZMANN, Filter
from .parts import ModelError, Ota, Passives, Rational, Trim
from .records import dynamic_range_db, record, sndr_db

__all__ = ["BOLTZMANN", "Filter", "ModelError", "Ota", "Passives", "Rational", "Replica", "Terms", "Trim", "describe",
           "dynamic_range_db", "from_description", "read_table", "record", "sndr_db"]
