from dataclasses import dataclass
import math


@dataclass(frozen=True)
class Filter:
    resistance: float
    c1: float
    c2: float

    def __post_init__(self):
        for name in ("resistance", "c1", "c2"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"filter {name} must be a finite positive number, got {value!r}")

    @property
    def time_constant(self):
        return self.resistance * self.c1 * self.c2 / (self.c1 + self.c2)

    def step(self, vc1, vctrl, current, duration):
        """Voltages on C1 and on vctrl after a constant current into vctrl for duration.

        The charge on both capacitors grows linearly; the difference across R relaxes to
        I·R·C1/(C1 + C2) with the time constant R·C1·C2/(C1 + C2).
        """
        if not (math.isfinite(duration) and duration >= 0):
            raise ValueError(f"duration must be a finite non-negative time, got {duration!r}")
        total = self.c1 + self.c2
        mean = (self.c1 * vc1 + self.c2 * vctrl) / total + current * duration / total
        final = current * self.resistance * self.c1 / total
        difference = final + (vctrl - vc1 - final) * math.exp(-duration / self.time_constant)
        return mean - self.c2 / total * difference, mean + self.c1 / total * difference
