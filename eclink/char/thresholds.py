# Thresholds and slew derate

from dataclasses import dataclass

from ..errors import EclinkError

NAMES = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)


@dataclass(frozen=True)
class Thresholds:
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float = 1.0

    @classmethod
    def from_attributes(cls, values, source="header"):
        """Build from a mapping of header attribute names to their text."""
        numbers = {}
        for name in NAMES:
            text = values.get(name)
            if text is None:
                if name == "slew_derate_from_library":
                    continue
                raise EclinkError(f"{source}: {name} is missing")
            try:
                numbers[name] = float(text)
            except ValueError:
                raise EclinkError(f"{source}: {name} is not a number ({text!r})") from None
        thresholds = cls(**numbers)
        thresholds.check(source)
        return thresholds

    def check(self, source="header"):
        for edge in ("rise", "fall"):
            lower = getattr(self, f"slew_lower_threshold_pct_{edge}")
            upper = getattr(self, f"slew_upper_threshold_pct_{edge}")
            if not 0 <= lower < upper <= 100:
                raise EclinkError(f"{source}: slew thresholds for {edge} are {lower} and {upper}")
        if not 0 < self.slew_derate_from_library <= 1:
            raise EclinkError(f"{source}: slew_derate_from_library is {self.slew_derate_from_library}")

    def slew_span(self, edge):
        """Share of the swing between the slew thresholds of an edge."""
        lower = getattr(self, f"slew_lower_threshold_pct_{edge}")
        upper = getattr(self, f"slew_upper_threshold_pct_{edge}")
        return (upper - lower) / 100.0

    def ramp_time(self, slew_index, edge):
        """Full-swing time of the straight input ramp for a slew index value.

        The index is the threshold-to-threshold time divided by the derate,
        so the measured threshold time is index * derate.
        """
        return slew_index * self.slew_derate_from_library / self.slew_span(edge)

    def transition(self, threshold_time):
        """Table value of a measured threshold-to-threshold output time."""
        return threshold_time / self.slew_derate_from_library

    def levels(self, vdd, edge):
        """Lower and upper slew measurement voltages of an edge."""
        lower = getattr(self, f"slew_lower_threshold_pct_{edge}") / 100.0 * vdd
        upper = getattr(self, f"slew_upper_threshold_pct_{edge}") / 100.0 * vdd
        return lower, upper

    def input_level(self, vdd, edge):
        return getattr(self, f"input_threshold_pct_{edge}") / 100.0 * vdd

    def output_level(self, vdd, edge):
        return getattr(self, f"output_threshold_pct_{edge}") / 100.0 * vdd
