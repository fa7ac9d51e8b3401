from .records import MeasureError

__all__ = ["MeasureError"]
