from .guard import GuardRing
from .pair import CommonCentroidPair
from .resistor import ResistorArray

__all__ = ["CommonCentroidPair", "GuardRing", "ResistorArray"]
