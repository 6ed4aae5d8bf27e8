from .capacitor import CapacitorArray
from .guard import GuardRing
from .mirror import MatchedMirror
from .pair import CommonCentroidPair
from .pnp import PnpArray
from .resistor import ResistorArray

__all__ = ["CapacitorArray", "CommonCentroidPair", "GuardRing", "MatchedMirror", "PnpArray",
           "ResistorArray"]
