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
    # stiff circuit and misread codes by 0.3 LSB, a loose trtol, which only thins the time points, and
    # abstol 1e-10, which cut the Newton iterations by a third at ff, -40 C within 0.005 LSB
    options: tuple = ()
    # codes held for their own times ahead of the sequence, as (code, seconds)
    lead: tuple = ()
    # a step that moves this bit or a higher one dwells for slow_dwell_s instead
    slow_bit: int = 32
    slow_dwell_s: float = 0.0

    def schedule(self):
        """(code, start, dwell) of every step, the lead first."""
        steps, start = [], 0.0
        for code, dwell in self.lead:
            steps.append((code, start, dwell))
            start += dwell
        # count the steps of each length, so that a sequence of equal steps keeps exact multiples
        previous = self.lead[-1][0] if self.lead else self.codes[0]
        normal = slow = 0
        for code in self.codes:
            is_slow = bool((previous ^ code) >> self.slow_bit)
            steps.append((code, self.lead_s + normal * self.dwell_s + slow * self.slow_dwell_s,
                          self.slow_dwell_s if is_slow else self.dwell_s))
            slow += is_slow
            normal += not is_slow
            previous = code
        return steps

    def pwl(self, bit, high="{vdd}"):
        """PWL points of one input bit through the sequence, with the sequence's edges."""

        def level(code):
            return high if (code >> bit) & 1 else "0"

        steps = self.schedule()
        points = [f"0 {level(steps[0][0])}"]
        for (previous, _, _), (code, start, _) in zip(steps, steps[1:]):
            if (previous >> bit) & 1 != (code >> bit) & 1:
                points += [f"{start:.9g} {level(previous)}", f"{start + self.edge_s:.9g} {level(code)}"]
        return " ".join(points)

    @property
    def lead_s(self):
        return sum(dwell for _, dwell in self.lead)

    @property
    def stop_s(self):
        code, start, dwell = self.schedule()[-1]
        return start + dwell

    def reading_windows(self):
        """(code, start, end) of each reading of the sequence after its lead."""
        return [(code, start + dwell - self.read_s, start + dwell) for code, start, dwell in self.schedule()[len(self.lead):]]

    def lead_steps(self):
        """(previous code, code, start, end) of each step of the lead."""
        steps = self.schedule()
        ends = [start for _, start, _ in steps[1:]] + [self.stop_s]
        return [(steps[index - 1][0], code, start, ends[index]) for index, (code, start, _) in enumerate(steps[:len(self.lead)]) if index]

    def edges(self, pairs):
        """(previous code, code, edge time, next edge time) of every change between two codes of a listed pair."""
        wanted = {frozenset(pair) for pair in pairs}
        steps = self.schedule()
        ends = [start for _, start, _ in steps[2:]] + [self.stop_s]
        return [(previous, code, start, end) for (previous, _, _), (code, start, _), end in zip(steps, steps[1:], ends)
                if frozenset((previous, code)) in wanted]


# The function sequence ends with the other direction of each major carry, so that every carry is taken both ways.
# It runs in the 1.2 V range and then again in the 0.6 V range, which a step code marks with bit 8 (pin G).
RANGE_BIT = 8
CARRIES = ((63, 64), (127, 128), (191, 192))
RANGE_CARRIES = tuple((low | 1 << RANGE_BIT, high | 1 << RANGE_BIT) for low, high in CARRIES)
FUNCTION_CODES = (0, 8, 255, 127, 128, 16, 64, 63, 85, 170, 129, 191, 192, 32, 31, 223, 224, 254, 4, 100,
                  63, 64, 192, 191, 128, 127)
FUNCTION = Sequence(codes=FUNCTION_CODES + tuple(code | 1 << RANGE_BIT for code in FUNCTION_CODES),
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
STAIRCASE = (("method", "gear"), ("trtol", 30), ("abstol", 1e-10))
# The lead steps out of code 0, held 2 us, to codes 1, 2, 4 and 8, each held 1 us, so every mismatch sample
# shows how the output buffer leaves code 0.
LOW_STEPS = ((0, 2e-6), (1, 1e-6), (0, 2e-6), (2, 1e-6), (0, 2e-6), (4, 1e-6), (0, 2e-6), (8, 1e-6))
# A step that moves bit 3 or higher dwells 1 us: behind the input hold, the reading 0.5 us after a
# step of bit 7 was still 0.087 LSB from its settled value at tt.
LINEARITY = Sequence(codes=gray(256), dwell_s=0.5e-6, edge_s=10e-9, read_s=20e-9, step_s=100e-9, options=STAIRCASE, lead=LOW_STEPS,
                     slow_bit=3, slow_dwell_s=1.0e-6)

# every trim code in turn at code 255, for the trim testbench's readings, with the earlier 2 ns edges
TRIM = Sequence(codes=tuple(range(64)), dwell_s=0.5e-6, edge_s=2e-9, read_s=20e-9, step_s=100e-9, options=STAIRCASE)

CODE_SHIFT = 5


def offset_sweep():
    """Codes 16 and 255 at every offset code, as code << 5 | offset code.

    Every offset code is read at code 16 going up and at code 255 coming down, so the code crosses
    the range once, because each crossing costs far more simulation time than an offset step.
    """
    return tuple(16 << CODE_SHIFT | offset for offset in range(32)) + \
        tuple(255 << CODE_SHIFT | offset for offset in reversed(range(32)))


# the offset sweep of the trim testbench, with the earlier 2 ns edges; the step into code 255 dwells 2 us
OFFSET = Sequence(codes=offset_sweep(), dwell_s=1e-6, edge_s=2e-9, read_s=20e-9, step_s=100e-9, options=STAIRCASE,
                  slow_bit=CODE_SHIFT + 7, slow_dwell_s=2e-6)
