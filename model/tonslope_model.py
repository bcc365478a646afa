"""tonslope model"""

import math
from dataclasses import asdict, dataclass, replace
from functools import lru_cache

import numpy

LSB_CURRENT = 3.90625e-12
CLOCK_PERIOD = 1e-6
INTEGRATION_TIME = 100e-6
SIGNAL_READ_STEPS = 384
RESET_READ_STEPS = 128
CAL_TARGET = 128
CLOSE_MARGIN = 3
CLOSE_PAIRS = 32
# A close step's sum is held against the target less half a trim step (0.64
# code a pair), so that the search rounds the gain to the nearer word.
HALF_STEP_SUM = round(0.64 * CLOSE_PAIRS)
TRIM_BITS = 5
UNTRIMMED_WORD = 16
BOLTZMANN = 1.380649e-23

# steps from the pd_int fall to the signal read that the integration run leaves out
SIGNAL_HOLD_STEPS = 3
# the leakage run holds the node at vrst and this far below it
LEAK_SPAN = 50e-3

FULL_SCALE = 1e-9
BACKGROUNDS_PA = range(400)
TRANSFER_POINTS = 101


@dataclass(frozen=True)
class Parameters:
    temp_c: float
    integration_cap: float
    integration_cal_cap: float
    hold_cap: float
    cal_current: float
    integration_offset: float
    reset_resistance: float
    hold_current: float
    ramp_cap: float
    ramp_fixed_current: float
    ramp_bit_currents: tuple
    start_offset: float
    node_follow: float
    start_difference: float
    first_reset_step: float
    second_reset_step: float
    ramp_slope_factor: float
    ramp_travel_per_amp: tuple = ()
    leak_at_vrst: float = 0.0
    leak_below_vrst: float = 0.0
    cal_edge: float = 0.0
    comparator_noise: float = 0.0
    comparator_delay: float = 0.0
    ramp_approach_factor: float = 1.0


def dark_current(temp_c):
    return 2e-12 * 2.0 ** ((temp_c - 70.0) / 10.0)


# ramp

def ramp_current(parameters, word):
    """Ramp current for a trim word, from the fixed part and each bit's own current."""
    bits = [(word >> bit) & 1 for bit in range(TRIM_BITS)]
    return parameters.ramp_fixed_current + sum(
        on * current for on, current in zip(bits, parameters.ramp_bit_currents))


@lru_cache(maxsize=256)
def ramp_travel(parameters, word):
    """Ramp's fall from its start at each clock edge of a read, in volts, edge 0 to 384.

    The fall measured at one word is scaled by the ramp current, so a trim
    word or a mismatch draw keeps the measured shape, and by the ramp's
    faster fall while it nears the node in a read. Without a measured fall
    the ramp is a straight line from its current and capacitance.
    """
    current = ramp_current(parameters, word)
    if parameters.ramp_travel_per_amp:
        travel = numpy.asarray(parameters.ramp_travel_per_amp) * current * parameters.ramp_approach_factor
    else:
        step = current * CLOCK_PERIOD / parameters.ramp_cap * parameters.ramp_slope_factor
        travel = numpy.arange(SIGNAL_READ_STEPS + 1) * step
    travel.setflags(write=False)
    return travel


def ramp_step(parameters, word):
    """Mean ramp fall per clock over the signal read, less the part of it that the held node follows."""
    travel = ramp_travel(parameters, word)
    return travel[-1] / SIGNAL_READ_STEPS * (1.0 - parameters.node_follow)


# node

def hold_leakage(parameters, below_vrst):
    """Current drawn from the held node (A) at a level below vrst, straight between the two measured levels."""
    slope = (parameters.leak_below_vrst - parameters.leak_at_vrst) / LEAK_SPAN
    return parameters.leak_at_vrst + slope * below_vrst


def leak_drift_per_step(parameters, below_vrst):
    """Held node's fall per clock (V) by its leakage."""
    return hold_leakage(parameters, below_vrst) * CLOCK_PERIOD / parameters.hold_cap


def signal_drop(parameters, photocurrent, calibrating=False):
    """Node's fall from vrst by the photodiode's current (and ICAL), at the end of the integration.

    The same current flows through the reset switch while the node is reset,
    so the integration starts below the level that the reset read sees.
    """
    current = photocurrent + dark_current(parameters.temp_c)
    cap = parameters.integration_cap
    edge = 0.0
    if calibrating:
        current += parameters.cal_current
        cap = parameters.integration_cal_cap
        edge = parameters.cal_edge
    reset_drop = current * parameters.reset_resistance
    return reset_drop + current * INTEGRATION_TIME / cap + parameters.integration_offset + edge


def read_levels(parameters, photocurrent, calibrating=False):
    """Held node below vrst (V) at the signal read and at the reset read."""
    signal = parameters.first_reset_step + signal_drop(parameters, photocurrent, calibrating)
    return signal, parameters.second_reset_step


def read_distances(parameters, photocurrent, calibrating=False, noise=(0.0, 0.0)):
    """Ramp start less the node at the signal read and at the reset read.

    The first reset leaves the node on the integration capacitance and the
    second on the held node alone, so each has its own step below vrst, and
    the ramp starts the two reads from different precharges. noise is a draw
    in volts for each read.
    """
    signal_level, _ = read_levels(parameters, photocurrent, calibrating)
    hold = SIGNAL_HOLD_STEPS * leak_drift_per_step(parameters, signal_level)
    reset = parameters.start_offset + parameters.second_reset_step + noise[1]
    signal = (parameters.start_offset + parameters.start_difference + parameters.first_reset_step
              + signal_drop(parameters, photocurrent, calibrating) + hold + noise[0])
    return signal, reset


def relative_travel(parameters, word, below_vrst):
    """Ramp's fall against the held node at each edge: the node follows part of it and drifts by its leakage."""
    travel = ramp_travel(parameters, word) * (1.0 - parameters.node_follow)
    return travel - leak_drift_per_step(parameters, below_vrst) * numpy.arange(len(travel))


# reads

def edges_above(distance, travel, steps, delay=0.0):
    """Samples of cmp high that the sequencer counts in a read, up to the read's length.

    cmp falls delay steps after the ramp reaches the node. The sequencer
    registers cmp once, so it counts the sample taken at the edge that starts
    the ramp as well as each later edge before cmp falls. A node that is
    already above the ramp at the read's start counts no sample.
    """
    position = crossing(distance, travel)
    if position <= 0:
        return 0
    return min(steps, math.ceil(position + delay))


def crossing(distance, travel):
    """Edge, as a fraction, at which the ramp reaches the node, without quantization."""
    index = int(numpy.searchsorted(travel, distance, side="left"))
    if index == 0:
        return distance / travel[1]
    if index >= len(travel):
        index = len(travel) - 1
    low, high = travel[index - 1], travel[index]
    return index - 1 + (distance - low) / (high - low)


def read_counts(parameters, photocurrent, word, calibrating=False, noise=(0.0, 0.0)):
    """Samples with cmp high in the signal read and in the reset read."""
    signal_distance, reset_distance = read_distances(parameters, photocurrent, calibrating, noise)
    signal_level, reset_level = read_levels(parameters, photocurrent, calibrating)
    delay = parameters.comparator_delay
    return (edges_above(signal_distance, relative_travel(parameters, word, signal_level), SIGNAL_READ_STEPS, delay),
            edges_above(reset_distance, relative_travel(parameters, word, reset_level), RESET_READ_STEPS, delay))


def raw_code(parameters, photocurrent, word, calibrating=False, noise=(0.0, 0.0)):
    """Count of the signal read less that of the reset read, signed and not limited."""
    signal, reset = read_counts(parameters, photocurrent, word, calibrating, noise)
    return signal - reset


def code(parameters, photocurrent, word):
    return min(255, max(0, raw_code(parameters, photocurrent, word)))


def exact_code(parameters, photocurrent, word, calibrating=False):
    """Code without quantization or limits: the signal read's crossing less the reset read's."""
    signal_distance, reset_distance = read_distances(parameters, photocurrent, calibrating)
    signal_level, reset_level = read_levels(parameters, photocurrent, calibrating)
    return (crossing(signal_distance, relative_travel(parameters, word, signal_level))
            - crossing(reset_distance, relative_travel(parameters, word, reset_level)))


def offset_lsb(parameters, word):
    """Code at zero photocurrent and dark current, without quantization."""
    return exact_code(parameters, -dark_current(parameters.temp_c), word)


def dark_reading_less_ideal(parameters, word):
    """Code at zero photocurrent without quantization or limits, less the dark current's ideal code."""
    return exact_code(parameters, 0.0, word) - ideal_code(parameters, 0.0)


# terms of the dark reading, each with the parameters that it is taken out by
DARK_TERMS = {
    "first_reset": {"first_reset_step": 0.0},
    "second_reset": {"second_reset_step": 0.0},
    "integration": {"integration_offset": 0.0},
    "reset_switch": {"reset_resistance": 0.0},
    "ramp_start": {"start_difference": 0.0},
    "hold_leakage": {"leak_at_vrst": 0.0, "leak_below_vrst": 0.0},
    "follow": {"node_follow": 0.0},
}


def dark_terms(parameters, word):
    """Each term's share of the dark reading (LSB): the reading less the one without that term."""
    reading = exact_code(parameters, 0.0, word)
    return {name: reading - exact_code(replace(parameters, **neutral), 0.0, word)
            for name, neutral in DARK_TERMS.items()}


def calibration_difference(parameters, word, background=0.0):
    """Conversion A (ICAL on the node) less conversion B (ICAL dumped)."""
    with_cal = raw_code(parameters, background, word, calibrating=True)
    without = raw_code(parameters, background, word)
    return with_cal - without


def exact_calibration_difference(parameters, word, background=0.0):
    return (exact_code(parameters, background, word, calibrating=True)
            - exact_code(parameters, background, word))


# transfer curve

def transfer_curve(parameters, word, points=TRANSFER_POINTS):
    """Photocurrents from 0 to 1 nA and their codes without quantization."""
    currents = numpy.linspace(0.0, FULL_SCALE, points)
    return currents, numpy.array([exact_code(parameters, current, word) for current in currents])


def gain_pct(parameters, word):
    """Full-scale gain from the transfer curve's ends, against 3.90625 pA per LSB."""
    span = exact_code(parameters, FULL_SCALE, word) - exact_code(parameters, 0.0, word)
    return (span / (FULL_SCALE / LSB_CURRENT) - 1.0) * 100.0


def untrimmed_gain_pct(parameters):
    return gain_pct(parameters, UNTRIMMED_WORD)


def inl_lsb(parameters, word):
    """Largest distance of the transfer curve from the line through its ends, in LSB."""
    currents, codes = transfer_curve(parameters, word)
    line = codes[0] + (codes[-1] - codes[0]) * currents / currents[-1]
    return float(numpy.max(numpy.abs(codes - line)))


def ideal_code(parameters, photocurrent):
    return (photocurrent + dark_current(parameters.temp_c)) / LSB_CURRENT


# noise

def ktc_volts(temp_c, capacitance):
    """rms of the charge frozen on a capacitance when a switch opens, in volts."""
    return math.sqrt(BOLTZMANN * (temp_c + 273.15) / capacitance)


def noise_terms(parameters, calibrating=False):
    """rms volts of each noise term that a conversion sees, and the read that sees it."""
    cap = parameters.integration_cal_cap if calibrating else parameters.integration_cap
    return {
        "ktc_first_reset": (ktc_volts(parameters.temp_c, cap), "signal"),
        "ktc_pd_int": (ktc_volts(parameters.temp_c, cap), "signal"),
        "ktc_second_reset": (ktc_volts(parameters.temp_c, parameters.hold_cap), "reset"),
        "comparator_signal_read": (parameters.comparator_noise, "signal"),
        "comparator_reset_read": (parameters.comparator_noise, "reset"),
    }


@lru_cache(maxsize=8)
def noise_sigmas(parameters, calibrating):
    terms = noise_terms(parameters, calibrating).values()
    return (numpy.array([rms for rms, read in terms]),
            numpy.array([read == "signal" for _, read in terms]))


def conversion_noise(parameters, generator, calibrating=False):
    """One conversion's noise, a Gaussian draw in volts for each term, summed on each read."""
    sigmas, on_signal = noise_sigmas(parameters, calibrating)
    draws = generator.standard_normal(len(sigmas)) * sigmas
    return float(draws[on_signal].sum()), float(draws[~on_signal].sum())


def conversion_noise_rms(parameters):
    """rms volts of one conversion's noise: the signal read's terms less the reset read's."""
    return math.sqrt(sum(rms ** 2 for rms, _ in noise_terms(parameters).values()))


# power-up search

def search_trim(pair_difference):
    """Power-up search, five bits from the top, as the sequencer runs it.

    pair_difference(word) runs one new pair of conversions at that word and
    gives A - B. A difference within CLOSE_MARGIN of the target is followed
    by more pairs, and the bit is decided on the sum of CLOSE_PAIRS pairs
    against their target less half a trim step.
    """
    word = 0
    for bit in reversed(range(TRIM_BITS)):
        trial = word | (1 << bit)
        difference = pair_difference(trial)
        if abs(difference - CAL_TARGET) <= CLOSE_MARGIN:
            total = difference + sum(pair_difference(trial) for _ in range(CLOSE_PAIRS - 1))
            keep = total >= CAL_TARGET * CLOSE_PAIRS - HALF_STEP_SUM
        else:
            keep = difference >= CAL_TARGET
        if keep:
            word = trial
    return word


def pick_trim(parameters, background_pa=0.0):
    """Noise-free power-up search."""
    background = background_pa * 1e-12
    return search_trim(lambda word: calibration_difference(parameters, word, background))


def noisy_pick(parameters, background_pa, generator):
    """Power-up search with each conversion's own noise draw."""
    background = background_pa * 1e-12

    def pair(word):
        with_cal = raw_code(parameters, background, word, True,
                            conversion_noise(parameters, generator, calibrating=True))
        without = raw_code(parameters, background, word, False, conversion_noise(parameters, generator))
        return with_cal - without
    return search_trim(pair)


def worst_signed(values):
    """The value of largest magnitude, the first of equals."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    worst = values[0]
    for value in values[1:]:
        if abs(value) > abs(worst):
            worst = value
    return worst


def worst_case(cases):
    """The (background, word, gain) of largest gain magnitude, the first of equals."""
    cases = list(cases)
    if not cases:
        raise ValueError("no cases")
    worst = cases[0]
    for case in cases[1:]:
        if abs(case[2]) > abs(worst[2]):
            worst = case
    return worst


def search_over_backgrounds(parameters, backgrounds_pa=BACKGROUNDS_PA, noisy=True):
    """Word and gain after the search for each steady background, each with its own seeded draw."""
    gains = {}
    cases = []
    for background in backgrounds_pa:
        if noisy:
            word = noisy_pick(parameters, background, numpy.random.default_rng(background))
        else:
            word = pick_trim(parameters, background)
        if word not in gains:
            gains[word] = gain_pct(parameters, word)
        cases.append((background, word, gains[word]))
    return cases


def worst_trimmed_gain_pct(parameters, backgrounds_pa):
    """Gain after the noise-free search, worst over steady backgrounds."""
    return worst_case(search_over_backgrounds(parameters, backgrounds_pa, noisy=False))[2]


def ideal_parameters(**changes):
    """An ideal channel at 27 C: 1 nA into 5.12 pF at trim 16, a 2 pF node and a 12.6 mV start offset."""
    base = Parameters(
        temp_c=27.0,
        integration_cap=2e-12,
        integration_cal_cap=2e-12,
        hold_cap=1e-12,
        cal_current=500e-12,
        integration_offset=0.0,
        reset_resistance=0.0,
        hold_current=0.0,
        ramp_cap=5.12e-12,
        ramp_fixed_current=0.84e-9,
        ramp_bit_currents=tuple(10e-12 * 2 ** bit for bit in range(TRIM_BITS)),
        start_offset=12.6e-3,
        node_follow=0.0,
        start_difference=0.0,
        first_reset_step=0.0,
        second_reset_step=0.0,
        ramp_slope_factor=1.0,
    )
    return replace(base, **changes)


def scaled_ramp(parameters, factor):
    """The same part with every ramp current scaled, as a mismatch draw moves it."""
    return replace(parameters,
                   ramp_fixed_current=parameters.ramp_fixed_current * factor,
                   ramp_bit_currents=tuple(current * factor for current in parameters.ramp_bit_currents))


# report

def report(parameters, ramp_sigma_pct=None, noisy=True):
    """Lines of "name = number" for the benches and the terminal."""
    word = pick_trim(parameters)
    step = ramp_step(parameters, word)
    lines = [
        f"trim_word = {word}",
        f"gain_error_raw_pct = {untrimmed_gain_pct(parameters):.4f}",
        f"gain_trimmed_pct = {gain_pct(parameters, word):.4f}",
        f"inl_lsb = {inl_lsb(parameters, word):.4f}",
        f"offset_trimmed_lsb = {offset_lsb(parameters, word):.4f}",
        f"dark_reading_less_ideal_lsb = {dark_reading_less_ideal(parameters, word):.4f}",
        f"cal_difference_trimmed = {calibration_difference(parameters, word)}",
    ]
    for photocurrent_pa in (0, 50, 500, 950):
        current = photocurrent_pa * 1e-12
        lines.append(f"model_code_{photocurrent_pa}pA = {code(parameters, current, word)}")
        lines.append(f"model_exact_code_{photocurrent_pa}pA = {exact_code(parameters, current, word):.3f}")
    lines += [f"dark_term_{name}_lsb = {share:.4f}" for name, share in dark_terms(parameters, word).items()]
    lines.append(f"code_error_950pA_lsb = "
                 f"{code(parameters, 950e-12, word) - ideal_code(parameters, 950e-12):.4f}")

    # noise at the picked word's step
    for name, (rms, _) in noise_terms(parameters).items():
        lines.append(f"noise_{name}_lsb = {rms / step:.4f}")
    conversion = conversion_noise_rms(parameters)
    lines.append(f"noise_conversion_lsb = {conversion / step:.4f}")
    lines.append(f"noise_difference_lsb = {math.sqrt(2.0) * conversion / step:.4f}")

    if noisy:
        cases = search_over_backgrounds(parameters)
        background, worst_word, worst_gain = worst_case(cases)
        misses = sum(1 for case in cases if abs(case[2]) > 2.0)
        lines += [
            f"gain_error_cal_pct = {worst_gain:.4f}",
            f"worst_background_pa = {background}",
            f"worst_background_word = {worst_word}",
            f"words_lowest = {min(case[1] for case in cases)}",
            f"words_highest = {max(case[1] for case in cases)}",
            f"draws_beyond_2pct = {misses}",
        ]

    if ramp_sigma_pct is not None:
        for label, sign in (("minus", -1), ("plus", 1)):
            part = scaled_ramp(parameters, 1.0 + sign * 3.0 * ramp_sigma_pct / 100.0)
            lines.append(f"trim_word_ramp_{label}_3sigma = {pick_trim(part)}")
    for name, value in asdict(parameters).items():
        if name == "ramp_bit_currents":
            lines += [f"ramp_bit{bit}_current = {current:.6e}" for bit, current in enumerate(value)]
        elif name == "ramp_travel_per_amp":
            if value:
                travel = ramp_travel(parameters, word)
                lines.append(f"ramp_travel_end_v = {travel[-1]:.6e}")
        else:
            lines.append(f"{name} = {value:.6e}")
    return lines
