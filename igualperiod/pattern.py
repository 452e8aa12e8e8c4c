OFFSET, REFERENCE, THERMISTOR = 0, 1, 2


def cycles_per_phase(mode):
    """Comparator cycles in a phase, two packets each: MODE 01 and 10 short, 00 and 11 product."""
    if mode not in (0, 1, 2, 3):
        raise ValueError(f"MODE {mode!r} is not one of 0 to 3")
    return 8 if mode in (1, 2) else 32768


class Sequencer:
    """Where OUT has an edge, one comparator edge or reset at a time.

    OUT follows every packet in the offset phase and every second packet in the
    other two, and has no edge at the rising edges that open and close the offset
    phase. A reset or a watchdog restart starts an offset phase, and OUT is low
    until the first edge after it.
    """

    def __init__(self, mode):
        self.last_cycle = cycles_per_phase(mode) - 1
        self.reset()

    def reset(self):
        self.phase = OFFSET
        self.cycles = 0

    def rising(self):
        """Whether OUT moves at this rising edge, and whether the edge ends a phase."""
        boundary = self.cycles == self.last_cycle
        edge = not (boundary and self.phase in (OFFSET, THERMISTOR))
        if boundary:
            self.cycles = 0
            self.phase = (self.phase + 1) % 3
        else:
            self.cycles += 1
        return edge, boundary

    def falling(self):
        """Whether OUT moves at this falling edge."""
        return self.phase == OFFSET
