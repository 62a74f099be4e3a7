"""Code sequences of the function and linearity testbenches, shared by their generator and post scripts."""

import dataclasses


@dataclasses.dataclass(frozen=True)
class Sequence:
    codes: tuple
    dwell_s: float
    edge_s: float
    # the output is read as its mean over this time before each code changes
    read_s: float
    step_s: float
    # simulator options of the staircase run; gear, because trapezoidal steps of 100 ns ring on this
    # stiff circuit and misread codes by 0.3 LSB, and a loose trtol, which only thins the time points
    options: tuple = ()

    def pwl(self, bit, high="{vdd}"):
        """PWL points of one input bit through the sequence, with the sequence's edges."""

        def level(code):
            return high if (code >> bit) & 1 else "0"

        points = [f"0 {level(self.codes[0])}"]
        for index, (previous, code) in enumerate(zip(self.codes, self.codes[1:]), 1):
            if (previous >> bit) & 1 != (code >> bit) & 1:
                start = index * self.dwell_s
                points += [f"{start:.9g} {level(previous)}", f"{start + self.edge_s:.9g} {level(code)}"]
        return " ".join(points)

    @property
    def stop_s(self):
        return len(self.codes) * self.dwell_s

    def reading_windows(self):
        """(code, start, end) of each reading."""
        return [(code, (index + 1) * self.dwell_s - self.read_s, (index + 1) * self.dwell_s) for index, code in enumerate(self.codes)]


FUNCTION = Sequence(codes=(0, 8, 255, 127, 128, 16, 64, 63, 85, 170, 129, 191, 192, 32, 31, 223, 224, 254, 4, 100),
                    dwell_s=1.0e-6, edge_s=1.0e-9, read_s=20e-9, step_s=10e-9)


def gray(count):
    """Codes 0 to count - 1 in Gray order, one bit changing at each step."""
    return tuple(index ^ (index >> 1) for index in range(count))


# Every code once. ngspice's HSPICE mode solves each point of a .dc sweep from scratch, which costs
# about a thousand Newton iterations here, so the sweep is a slow staircase in time instead.
# 10 ns edges, the fewest Newton iterations found. Against 2 ns they save 24% at tt and 16% at
# ff, -40 C, while 30 ns edges cost 45% more at ff, -40 C.
# Gray order, because in counting order a reading after a carry through five bits sat up to 0.04 LSB
# from its settled value at tt, and the run took 13% longer.
STAIRCASE = (("method", "gear"), ("trtol", 30))
LINEARITY = Sequence(codes=gray(256), dwell_s=0.5e-6, edge_s=10e-9, read_s=20e-9, step_s=100e-9, options=STAIRCASE)

# every trim code in turn at code 255, for the trim testbench's readings, with the earlier 2 ns edges
TRIM = Sequence(codes=tuple(range(64)), dwell_s=0.5e-6, edge_s=2e-9, read_s=20e-9, step_s=100e-9, options=STAIRCASE)
