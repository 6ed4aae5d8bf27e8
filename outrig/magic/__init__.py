from .guard import GuardRing
from .pair import CommonCentroidPair

__all__ = ["CommonCentroidPair", "GuardRing"]
