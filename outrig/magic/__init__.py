from .capacitor import CapacitorArray
from .guard import GuardRing
from .pair import CommonCentroidPair

__all__ = ["CapacitorArray", "CommonCentroidPair", "GuardRing"]
