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

# Receiver capacitance tables against ngspice between grid points, a share of the value (the floor is 0)
RECEIVER = Bound(percent=5.0, picoseconds=0.0)

# Current-source link delay against the 20-segment deck, at every unseen link point
LINK = Bound(percent=5.0, picoseconds=2.0)

# A link's delays and pin transitions from a deck of many links against its own single-link deck, in ps
LINK_BATCH_PS = 0.01

# Class of the reduced link and of equation (1): links whose effective capacitance of the delay
# is at least this share of the total (the shielding ratio of the reduced model, rise and fall apart).
# Chosen on every row seen before the unseen2 rows (the 7 fit and 30 unseen rows, rise and fall),
# from scripts/link_points.py on lib/ecl_tt.lib (2026-12-20), before any model ran on the unseen2 rows:
# - reduced model: every seen row at or above 0.713 is within -6.99% of the deck (mixed_met2_met3 rise,
#   at 0.755); the largest ratio with an error past 10% is 0.676 (clkinv_long rise, -10.42%);
# - equation (1): every seen row at or above 0.713 is within +7.11%, but for a22oi_short_to_clkinv fall
#   (+10.94% at 0.991), where the error is the receiver's pin capacitance and no shielding ratio
#   separates it; the largest ratio with an error past 10% below that is 0.666 (clkinv_long fall, +11.66%).
# So the boundary lies between 0.676 and 0.713. The reduced model misses 5% on the seen rows
# (-19.49%, wire_dominated_lump rise), so it has a class, not a point gate.
SHIELD_CLASS = 0.70


def inside_shield_class(shield):
    """Whether a link of this shielding ratio lies in the class of the reduced model and of equation (1)."""
    return shield >= SHIELD_CLASS

EQUATION_CLASS = Bound(percent=10.0, picoseconds=4.0)
REDUCED_CLASS = Bound(percent=10.0, picoseconds=4.0)

# OpenSTA with the link SPEF against ngspice, over a whole timed path from input port to output port.
# There is no picosecond floor, because every timed path is longer than 0.2 ns and 10% of it is already 20 ps.
PATH = Bound(percent=10.0, picoseconds=0.0)

# Predicted ring period against the transistor-level ring deck, at every stage count
RING = Bound(percent=10.0, picoseconds=0.0)
