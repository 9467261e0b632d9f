# Accuracy bounds

from dataclasses import dataclass


@dataclass(frozen=True)
class Bound:
    percent: float
    picoseconds: float

    def allowed(self, reference_ns, share=1.0):
        """Allowed error in ns: the larger of the percentage and the floor, times share."""
        return share * max(self.percent / 100.0 * abs(reference_ns), self.picoseconds / 1000.0)

    def holds(self, value_ns, reference_ns):
        return abs(value_ns - reference_ns) <= self.allowed(reference_ns)


# Liberty tables against ngspice, on and between grid points
TABLE = Bound(percent=5.0, picoseconds=2.0)

# Current-source link delay against the 20-segment deck, at every unseen link point
LINK = Bound(percent=5.0, picoseconds=2.0)

# Equation (1) inside its class: links whose wire resistance is at most this many times Rdr.
# Chosen on the fit rows of the link points only: every fit row at or below 1.0 Rdr was within
# 3.9% of the deck (the largest ratio there was 0.66), and the smallest ratio with an error
# above 10% was 1.34 (+12.8%), so the boundary lies between them.
EQUATION_CLASS_RATIO = 1.0
EQUATION_CLASS = Bound(percent=10.0, picoseconds=4.0)

# OpenSTA with the link SPEF against ngspice, over a whole timed path from input port to output port.
# There is no picosecond floor, because every timed path is longer than 0.2 ns and 10% of it is already 20 ps.
PATH = Bound(percent=10.0, picoseconds=0.0)

# Predicted ring period against the transistor-level ring deck, at every stage count
RING = Bound(percent=10.0, picoseconds=0.0)
