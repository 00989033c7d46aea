# ------------------------------------------------------------------------------
# guard_ring.py     p+ or n+ tap ring around any cell
# ------------------------------------------------------------------------------

from dataclasses import dataclass

from ..geometry import Rect
from .parameters import counts

CONTACT = 170          # tap, li and mcon band
METAL = 230            # metal 1 band over the mcon
CORNER_GAP = 300       # contacts stop short of each corner
NWELL_OVER = 265       # n-well beyond the ring centre line

LAYERS = {
    "p": {"diff": "psd", "cut": "psc"},
    "n": {"diff": "nsd", "cut": "nsc"},
}


class GuardRingError(ValueError):
    pass


@dataclass(frozen=True)
class GuardRing:
    kind: str
    inner: Rect           # area the ring must enclose
    clearance: int = 300  # from inner to the ring's inner edge, nm

    def __post_init__(self):
        if not isinstance(self.kind, str) or self.kind not in LAYERS:
            raise GuardRingError(f"guard ring kind '{self.kind}' is not 'p' or 'n'")
        if not isinstance(self.inner, Rect):
            raise GuardRingError(f"guard ring inner area {self.inner!r} is not a Rect")
        counts(GuardRingError, "guard ring", {"clearance": self.clearance}, least=0)
        if self.inner.width < 600 or self.inner.height < 600:
            raise GuardRingError("guard ring must enclose at least 0.6 um x 0.6 um")

    @property
    def centre(self):
        """Centre line of the tap band."""
        return self.inner.grow(self.clearance + METAL // 2)

    @property
    def outer(self):
        edge = self.centre.grow(METAL // 2)
        if self.kind == "n":
            edge = self.centre.grow(NWELL_OVER)
        return edge

    def sides(self, width):
        """Four bands of the given width along the centre line."""
        line, half = self.centre, width // 2
        return [
            Rect(line.x0 - half, line.y0 - half, line.x1 + half, line.y0 + half),
            Rect(line.x0 - half, line.y1 - half, line.x1 + half, line.y1 + half),
            Rect(line.x0 - half, line.y0 - half, line.x0 + half, line.y1 + half),
            Rect(line.x1 - half, line.y0 - half, line.x1 + half, line.y1 + half),
        ]

    def metal(self):
        return self.sides(METAL)

    def draw(self, layout, net=None):
        layers = LAYERS[self.kind]
        line = self.centre
        if self.kind == "n":
            layout.paint("nwell", line.grow(NWELL_OVER))
        for band in self.sides(CONTACT):
            layout.paint(layers["diff"], band)
            layout.paint("li", band)

        # contacts stop short of the corners, as in the kit's own rings
        half = CONTACT // 2
        cuts = [
            Rect(line.x0 + CORNER_GAP, line.y0 - half, line.x1 - CORNER_GAP, line.y0 + half),
            Rect(line.x0 + CORNER_GAP, line.y1 - half, line.x1 - CORNER_GAP, line.y1 + half),
            Rect(line.x0 - half, line.y0 + CORNER_GAP, line.x0 + half, line.y1 - CORNER_GAP),
            Rect(line.x1 - half, line.y0 + CORNER_GAP, line.x1 + half, line.y1 - CORNER_GAP),
        ]
        for cut in cuts:
            layout.paint(layers["cut"], cut)
            layout.paint("viali", cut)
        for band in self.metal():
            layout.paint("metal1", band)
        if net:
            layout.port(net, "metal1", self.metal()[0])
