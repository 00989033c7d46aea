# ------------------------------------------------------------------------------
# geometry.py     rectangles on the manufacturing grid
# ------------------------------------------------------------------------------

from dataclasses import dataclass

GRID_NM = 5


def nm(value_um):
    """Microns to integer nanometres, snapped to the 5 nm grid."""
    steps = round(value_um * 1000 / GRID_NM)
    return steps * GRID_NM


def _snap(value_nm):
    return value_nm // GRID_NM * GRID_NM


@dataclass(frozen=True)
class Rect:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        for value in (self.x0, self.y0, self.x1, self.y1):
            if value % GRID_NM:
                raise ValueError(f"{self} is off the {GRID_NM} nm grid")
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"{self} has negative size")

    @classmethod
    def um(cls, x0, y0, x1, y1):
        return cls(nm(x0), nm(y0), nm(x1), nm(y1))

    @classmethod
    def centred(cls, cx, cy, width, height):
        x0 = _snap(cx - width // 2)
        y0 = _snap(cy - height // 2)
        return cls(x0, y0, x0 + width, y0 + height)

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return _snap((self.x0 + self.x1) // 2)

    @property
    def cy(self):
        return _snap((self.y0 + self.y1) // 2)

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def moved(self, dx, dy):
        return Rect(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0),
                    max(self.x1, other.x1), max(self.y1, other.y1))
