from .guard import GuardRing
from .mirror import MatchedMirror
from .pair import CommonCentroidPair

__all__ = ["CommonCentroidPair", "GuardRing", "MatchedMirror"]
