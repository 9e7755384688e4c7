"""The oscillator, divider and amplitude comparators around the logic, from the loop model."""
import dataclasses

from holm import model

REFERENCE_PERIOD = 10e-9
CALIBRATION_OFFSET = 0.25          # vcal_lo and vcal_hi about vmid
HOLD_OFFSETS = {1: 0.0, 2: -CALIBRATION_OFFSET, 3: CALIBRATION_OFFSET}   # hold codes vmid, vcal_lo, vcal_hi
WINDOW_HALF_WIDTH = 0.0375         # comparator window about the target
DETECTOR_CYCLES = 6                # the detector settles within 60 ns
FEMTOSECOND = 1e-15
PERIOD_FS = 10_000_000

# Johnson divider states 0 to 9 as phase[4:0], state 0 right after fb rises
JOHNSON = [0b00001, 0b00011, 0b00111, 0b01111, 0b11111, 0b11110, 0b11100, 0b11000, 0b10000, 0b00000]


class PlantError(RuntimeError):
    pass


@dataclasses.dataclass
class Controls:
    """The logic's outputs that the plant reads at a reference edge."""
    pfd_en: int = 0
    hold: int = 1
    trim: int = 15
    band: int = 4
    code: int = 40
    target: int = 4


def amplitude_target(target):
    return 0.40 + 0.05 * target


class Plant:
    """Makes the Johnson phase edges and the comparator levels, one reference period at a time.

    With the pump on hold the oscillator runs at the hold level's frequency. Once
    pfd_en is seen, the model's Loop takes over and its feedback edges place the
    Johnson edges, so the counts follow the model's phase exactly.
    """

    def __init__(self, parameters, amplitudes=None, both_asserted=False):
        self.p = parameters
        self.amplitudes = list(parameters.amplitude_codes) if amplitudes is None else list(amplitudes)
        if self.amplitudes and len(self.amplitudes) != 64:
            raise PlantError("the amplitude table needs 64 codes")
        self.both_asserted = both_asserted
        self.stuck_frequency = None          # set to hold the oscillator at one frequency
        self.fixed = None                    # divider frequency for the counter sweeps
        self.loop = None
        self.loop_origin = 0.0
        self.loop_cycles = 0
        self.loop_trim = None
        self.edges = []                      # future (time, state), in order
        self.last_time = 0.0                 # newest edge made so far
        self.last_state = 9
        self.emitted = (0.0, 9)              # newest edge handed out
        self.vtune = parameters.vmid
        self.codes = []                      # code seen at each reference edge, newest last
        self.edge_count = 0                  # Johnson edges already handed out
        self.history = {}                    # edges handed out before each reference edge

    # OSCILLATOR
    def hold_voltage(self, hold):
        if hold not in HOLD_OFFSETS:
            raise PlantError(f"hold code {hold} with the PFD off")
        return self.p.vmid + HOLD_OFFSETS[hold]

    def open_frequency(self, controls):
        if self.stuck_frequency is not None:
            return self.stuck_frequency
        return model.vco_frequency(self.p, controls.band, self.vtune)

    def pump_parameters(self, trim):
        """The corner's parameters with the pump current scaled to TRIM."""
        return dataclasses.replace(self.p, icp=self.p.icp * model.TRIM_STEP ** (trim - self.p.trim), trim=trim)

    def add_edge(self, time):
        time = max(time, self.last_time + FEMTOSECOND)
        self.last_state = (self.last_state + 1) % 10
        self.last_time = time
        self.edges.append((time, self.last_state))

    def run_open(self, frequency, until):
        """Edges at a fixed frequency up to UNTIL."""
        period = 2.0 / frequency
        while self.last_time + period <= until:
            self.add_edge(self.last_time + period)

    def rewind(self):
        """Drops the edges not yet handed out."""
        self.edges = []
        self.last_time, self.last_state = self.emitted

    def fill(self, until, period):
        """Johnson edges evenly from the newest edge to fb at UNTIL, about PERIOD apart."""
        start_time, start_state = self.last_time, self.last_state
        span = until - start_time
        remaining = 10 - start_state if start_state else 10
        steps = remaining + 10 * max(0, round((span / period - remaining) / 10))
        for index in range(1, steps + 1):
            self.add_edge(start_time + span * index / steps)

    def set_fixed(self, frequency, first_fb):
        """Runs the divider at FREQUENCY with an fb edge at FIRST_FB, ignoring the logic."""
        self.rewind()
        self.fixed = frequency
        self.fill(first_fb, 2.0 / frequency)

    def start_loop(self, reference, controls):
        """Starts the model's loop at the reference edge REFERENCE, at the oscillator's present phase."""
        frequency = self.open_frequency(controls)
        period = 2.0 / frequency
        self.rewind()
        next_fb = self.last_time + (10 - self.last_state) * period
        self.loop = model.Loop(self.pump_parameters(controls.trim), band=controls.band, vtune=self.vtune)
        self.loop_origin = reference
        self.loop_cycles = 0
        self.loop_trim = controls.trim
        # The loop's first reference edge is one period after its origin.
        self.loop.offset(next_fb - (reference + REFERENCE_PERIOD))

    def run_loop(self, until):
        """Model cycles until the feedback edges pass UNTIL, filling in the Johnson edges between them."""
        while self.last_time <= until:
            self.loop_cycles += 1
            error = self.loop.cycle(enabled=True)
            feedback = self.loop_origin + REFERENCE_PERIOD * self.loop_cycles + error
            self.vtune = self.loop.vtune
            if feedback > self.last_time:
                self.fill(feedback, 2.0 / self.loop.frequency)

    # ONE REFERENCE PERIOD
    def period(self, cycle, controls):
        """Edges (femtoseconds, phase bits) from reference edge CYCLE to the next, and amp_hi, amp_lo."""
        reference = cycle * REFERENCE_PERIOD
        until = reference + REFERENCE_PERIOD
        until_fs = (cycle + 1) * PERIOD_FS
        self.codes.append(controls.code)

        if controls.pfd_en and self.stuck_frequency is None and self.fixed is None:
            if self.loop is None or self.loop_trim != controls.trim:
                self.start_loop(reference, controls)
            self.run_loop(until + REFERENCE_PERIOD)
        else:
            self.loop = None
            if not controls.pfd_en:
                self.vtune = self.hold_voltage(controls.hold)
            frequency = self.fixed if self.fixed is not None else self.open_frequency(controls)
            self.run_open(frequency, until + REFERENCE_PERIOD)

        # A phase edge exactly on a reference edge would be a race in zero-delay simulation.
        out = []
        self.history[cycle] = self.edge_count
        while self.edges:
            time, state = self.edges[0]
            moment = round(time / FEMTOSECOND)
            if moment % PERIOD_FS == 0:
                moment += 1
            if moment >= until_fs:
                break
            self.edges.pop(0)
            out.append((moment, JOHNSON[state]))
            self.emitted = (time, state)
            self.edge_count += 1
        return out, self.comparators(controls)

    # AMPLITUDE
    def comparators(self, controls):
        if self.both_asserted:
            return 1, 1
        if not self.amplitudes:
            return 0, 0
        index = max(0, len(self.codes) - 1 - DETECTOR_CYCLES)
        amplitude = self.amplitudes[self.codes[index]]
        target = amplitude_target(controls.target)
        high = target * (1 + WINDOW_HALF_WIDTH)
        low = target * (1 - WINDOW_HALF_WIDTH)
        return int(amplitude > high), int(amplitude < low)


def nearest_band(p, frequency=None):
    """The band whose frequency at vmid lies nearest the target, as band search must find it."""
    target = p.n * p.fref if frequency is None else frequency
    return min(p.curves, key=lambda band: abs(model.vco_frequency(p, band, p.vmid) - target))


def expected_trim(p, band):
    return model.calibrated_trim(p, band, p.vmid - CALIBRATION_OFFSET, p.vmid + CALIBRATION_OFFSET)
