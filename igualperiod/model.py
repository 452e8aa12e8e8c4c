"""Errors and noise of the igualperiod modulator, packet by packet.

Each packet lasts

    T_sub = (C_s*V_in + Q_0 + C_int*V_hys + Q_sw)/I + 2*t_d

with I the held current of the delivering copy cell (M2 up, M1 down), and t_d the
comparator's delay together with half the reversal of VG at each edge. The model
builds long OUT records from this and the host decoder reads them as the host would.

ngspice has no periodic noise analysis and its devices are silent in transient, so
every noise term here is an estimate from .noise densities and kT/C, not a
simulation of the clocked circuit.
"""
import math
from dataclasses import dataclass, fields, replace
from pathlib import Path
from typing import NamedTuple

import numpy as np

from igualperiod import host

# CONSTANTS
BOLTZMANN = 1.380649e-23
V_BG = 1.2                  # bench reference, V
R_REF = 4e3                 # reference resistor, ohm
SENSE_PIN_PF = 5.0          # pin and board capacitance on every sense pin, as in the benches
KELVIN_OHM = 0.2            # board trace of a shorted element
PHASE_TERMINALS = (None, (0, 1), (1, 2))    # string nodes that the plate joins in each phase
TIMER_HZ = 16e6             # host timer
PRODUCT_PACKETS = 65536     # MODE 00
WINDOW_S = 0.1              # host averaging window
SKIP = 8
MAINS_HZ = (50.0, 60.0)
MAINS_V = 1e-3              # interference on the thermistor wires, V peak at each frequency
SEED = 20261222
RESOLUTION_CYCLES = 32
NOISE_TERMS = ("cs_ktc", "hold_ktc", "ota_noise", "cmp_noise", "bias_noise", "timer")


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    temp_c: float
    c_s_pf: float               # sampling capacitor
    c_o_pf: float               # pedestal unit
    c_int_pf: float             # integration capacitor
    c_hold_pf: float            # copy-cell hold capacitor
    i_int_na: float             # integration current, mean of up and down
    i_exc_ua: float             # excitation current
    mismatch_ppm: float         # (I_up - I_down)/I_int on long slots
    slot_up_ppm: float          # I_up on short against long calibration slots
    slot_down_ppm: float
    slot_short_us: float        # calibration lengths of the two slot figures
    slot_long_us: float
    q0_up_fc: float             # fixed charge the source delivers with each slot
    q0_down_fc: float
    copy_tau_us: float          # C_h/g_m of a calibrating copy cell
    copy_gm_over_i_per_v: float
    droop_ppm_per_us: float     # held current drift while a PMOS cell holds
    ota_white_nv: float         # OTA input noise, white density in nV/rtHz
    ota_corner_hz: float        # and its 1/f corner
    ota_ugf_mhz: float          # integrator loop gain crossing
    ota_gm_us: float            # input pair transconductance
    ota_a0_db: float            # OTA open-loop gain, least over the output range
    cmp_delay_ns: float         # comparator delay on the ramp
    cmp_hyst_mv: float
    cmp_white_nv: float
    cmp_corner_hz: float
    core_white_ppb: float       # relative noise of the converter's core, white, per rtHz
    core_1hz_ppm: float         # and its 1/f part at 1 Hz
    iref_white_ppb: float       # the I_ref mirror's own, which the copy cells follow
    iref_1hz_ppm: float
    exc_white_ppb: float        # the excitation mirror's own
    exc_1hz_ppm: float

    def figures(self):
        return {field.name: getattr(self, field.name) for field in fields(self)}


@dataclass(frozen=True)
class Terms:
    cs_ktc: bool = True
    hold_ktc: bool = True
    ota_noise: bool = True
    cmp_noise: bool = True
    bias_noise: bool = True
    timer: bool = True
    mains_v: float = MAINS_V
    mains_hz: tuple = MAINS_HZ

    @classmethod
    def silent(cls):
        """Deterministic errors alone, as a transient simulation of the transistors."""
        return cls.only()

    @classmethod
    def only(cls, *names, mains_v=0.0, mains_hz=MAINS_HZ):
        """The named noise terms alone, for a breakdown of the resolution."""
        switches = {field.name: field.name in names for field in fields(cls)
                    if field.type is bool}
        unknown = set(names) - switches.keys()
        if unknown:
            raise ValueError(f"no noise term {', '.join(sorted(unknown))}")
        return cls(**switches, mains_v=mains_v, mains_hz=mains_hz)


# PARAMETER FILES

def write_parameters(path, params):
    lines = [f"{name} = {float(value)!r}" for name, value in params.figures().items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """Parameters from `name = value` lines; every field once, nothing else."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no parameter file")
    names = {field.name for field in fields(Parameters)}
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        content = line.split("#", 1)[0].strip()
        if not content:
            continue
        where = f"{path}:{number}"
        name, equals, text = content.partition("=")
        name = name.strip()
        if not equals or name not in names:
            raise ParameterError(f"{where}: not a model parameter line: {line!r}")
        if name in values:
            raise ParameterError(f"{where}: {name} given twice")
        try:
            value = float(text)
        except ValueError:
            raise ParameterError(f"{where}: {text.strip()!r} is not a number") from None
        if not math.isfinite(value):
            raise ParameterError(f"{where}: {text.strip()!r} is not finite")
        values[name] = value
    missing = sorted(names - values.keys())
    if missing:
        raise ParameterError(f"{path}: missing {', '.join(missing)}")
    return Parameters(**values)


# TERMS

def kelvin(temp_c):
    return temp_c + 273.15


def ktc_rms(capacitance, temp_c):
    """Sampled noise of a capacitor, V rms."""
    return math.sqrt(BOLTZMANN * kelvin(temp_c) / capacitance)


def hold_current_noise(params):
    """Relative error of a held current from the kT/C of its hold capacitor."""
    return params.copy_gm_over_i_per_v * ktc_rms(params.c_hold_pf * 1e-12, params.temp_c)


def hold_leakage(params):
    """Current into a PMOS hold node that makes the measured droop: C_h dV/dt = tau dI/dt."""
    rate = params.droop_ppm_per_us  # ppm/us is 1/s
    return -params.copy_tau_us * 1e-6 * rate * params.i_int_na * 1e-9


def noise_gain(params):
    """OTA input to VINT, with C_s and both pedestal units on the summing node."""
    return 1 + (params.c_s_pf + 2 * params.c_o_pf) / params.c_int_pf


def crossing_white_rms(params, terms=Terms()):
    """White noise at each comparator crossing, referred to VINT.

    The OTA's is band-limited by the integrator loop, the comparator's by its delay.
    """
    ota = params.ota_white_nv * 1e-9 * noise_gain(params)
    ota_band = 0.5 * math.pi * params.ota_ugf_mhz * 1e6
    cmp_band = 1 / (4 * params.cmp_delay_ns * 1e-9)
    variance = 0.0
    if terms.ota_noise:
        variance += ota**2 * ota_band
    if terms.cmp_noise:
        variance += (params.cmp_white_nv * 1e-9) ** 2 * cmp_band
    return math.sqrt(variance)


def crossing_flicker(params, terms=Terms()):
    """1/f power at VINT, V^2 (the density at 1 Hz)."""
    power = 0.0
    if terms.ota_noise:
        power += (params.ota_white_nv * 1e-9 * noise_gain(params)) ** 2 * params.ota_corner_hz
    if terms.cmp_noise:
        power += (params.cmp_white_nv * 1e-9) ** 2 * params.cmp_corner_hz
    return power


def effective_c_int(params):
    """C_int with the finite gain: VG follows VINT by 1/A0."""
    a0 = 10 ** (params.ota_a0_db / 20)
    c_in = (params.c_s_pf + 2 * params.c_o_pf) * 1e-12
    c_int = params.c_int_pf * 1e-12
    return c_int + (c_int + c_in) / a0


def reversal_time(params):
    """Time the ramp loses at each reversal of the current.

    The OTA holds VG I/g_m off VBG to pass I, so VG steps by 2I/g_m at every edge,
    against the new ramp. VINT follows the step through C_int and the summing node's
    capacitance takes its charge, so the ramp returns 2 I (C_int + C_in)/g_m more.
    """
    c_in = (params.c_s_pf + 2 * params.c_o_pf) * 1e-12
    return 2 * (params.c_int_pf * 1e-12 + c_in) / (params.ota_gm_us * 1e-6)


def slot_shape(length, tau):
    """Held error against calibration length: x/(1 - x), x = exp(-T/tau)."""
    x = np.exp(-np.asarray(length) / tau)
    return x / (1 - x)


def held_current(params, direction, cal_length):
    """Held current of the delivering cell against the length of its calibration slot."""
    i_int = params.i_int_na * 1e-9
    sign = 1 if direction > 0 else -1
    long_current = i_int * (1 + sign * 0.5 * params.mismatch_ppm * 1e-6)
    slot = (params.slot_up_ppm if direction > 0 else params.slot_down_ppm) * 1e-6
    tau = params.copy_tau_us * 1e-6
    short, long = params.slot_short_us * 1e-6, params.slot_long_us * 1e-6
    scale = slot / (slot_shape(short, tau) - slot_shape(long, tau))
    return long_current * (1 + scale * (slot_shape(cal_length, tau) - slot_shape(long, tau)))


def string_network(params, rth_ratio):
    """Conductance matrix of the top and middle nodes of the string, and their settled voltages."""
    g_ref, g_th = 1 / R_REF, 1 / max(rth_ratio * R_REF, KELVIN_OHM)
    conductance = np.array([[g_ref, -g_ref], [-g_ref, g_ref + g_th]])
    return conductance, np.linalg.solve(conductance, [params.i_exc_ua * 1e-6, 0.0])


def sense_step(params, network, arrive, length, pin_pf):
    """Affine map of (V_top, V_mid, V_plate) over one packet that brings the plate to `arrive`.

    The plate shares its charge with the node that it reaches, and the two nodes then
    settle through the string for the packet's length. Node 2 is NTCN, held at ground.
    """
    conductance, v_dc = network
    c_s, c_pin = params.c_s_pf * 1e-12, 2 * pin_pf * 1e-12

    share = np.eye(3)
    capacitance = np.full(2, c_pin)
    if arrive < 2:
        share[arrive] = 0.0
        share[arrive, arrive] = c_pin / (c_pin + c_s)
        share[arrive, 2] = c_s / (c_pin + c_s)
        capacitance[arrive] += c_s
    rates, vectors = np.linalg.eig(conductance / capacitance[:, None])
    decay = np.real(vectors @ np.diag(np.exp(-np.real(rates) * length)) @ np.linalg.inv(vectors))

    settle = np.zeros((3, 3))
    settle[:2, :2] = decay
    offset = np.zeros(3)
    offset[:2] = v_dc - decay @ v_dc
    if arrive < 2:
        settle[2, :2] = settle[arrive, :2]
        offset[2] = offset[arrive]
    return settle @ share, offset


def sense_settling(params, rth_ratio, terminals, length, pin_pf=SENSE_PIN_PF):
    """Share of V_in that the plate's move misses in the periodic steady state.

    The sense pins settle within each packet, so C_s draws its charge in a spike that
    the node has recovered from when the packet ends. Only what is left unsettled at
    the end of a packet reaches the summing node.
    """
    network = string_network(params, rth_ratio)
    first, second = (sense_step(params, network, node, length, pin_pf) for node in terminals)
    turn = second[0] @ first[0]
    state = np.linalg.solve(np.eye(3) - turn, second[0] @ first[1] + second[1])
    middle = first[0] @ state + first[1]
    unloaded = sense_voltages(params, rth_ratio)
    v_in = abs(unloaded[terminals[0]] - unloaded[terminals[1]])
    if v_in == 0:
        return 0.0
    return 1 - abs(middle[2] - state[2]) / v_in


def sense_voltages(params, rth_ratio):
    """Settled voltages of the top, middle and bottom of the string."""
    i_exc = params.i_exc_ua * 1e-6
    return np.array([i_exc * R_REF * (1 + rth_ratio), i_exc * R_REF * rth_ratio, 0.0])


def settling_charge(params, packet_charge, age):
    """Charge left unsettled at a crossing by the integrator's pole, age after its kick.

    The kick moves VINT toward the threshold by Q/C_in, and the settled ramp starts
    Q/C_int beyond it, so what is left crosses early.
    """
    c_in = (params.c_s_pf + 2 * params.c_o_pf) * 1e-12
    c_int = params.c_int_pf * 1e-12
    tau = 1 / (2 * math.pi * params.ota_ugf_mhz * 1e6)
    return packet_charge * (1 + c_int / c_in) * np.exp(-age / tau)


def unsettled_charge(params, packet_charge, nominal):
    """Charge that each packet's ramp is spared by unsettled kicks.

    A kick comes at an edge, one comparator delay after the crossing before it, so it
    is T_sub - t_d old at its own crossing. Its residual makes that crossing early, and
    the next ramp then starts the same charge short of its far threshold, so every
    packet is spared its own residual and that of the packet before.
    """
    own = settling_charge(params, packet_charge, nominal - params.cmp_delay_ns * 1e-9)
    return own + np.concatenate(([0.0], own[:-1]))


# NOISE SEQUENCES

def coloured_sequence(rng, count, sample_time, white, flicker):
    """Samples of noise with one-sided density white + flicker/f, one per sample_time.

    The density is generated over the sample index, so a record whose sample times
    vary keeps its 1/f power per octave, which does not depend on the time scale.
    """
    size = max(count, 2)
    frequency = np.fft.rfftfreq(size, d=sample_time)
    density = np.zeros_like(frequency)
    density[1:] = white + flicker / frequency[1:]
    amplitude = np.sqrt(density * size / (4 * sample_time))
    spectrum = amplitude * (rng.standard_normal(frequency.size)
                            + 1j * rng.standard_normal(frequency.size))
    return np.fft.irfft(spectrum, size)[:count]


def bias_sequence(rng, count, sample_time, white_ppb, flicker_1hz_ppm):
    return coloured_sequence(rng, count, sample_time, (white_ppb * 1e-9) ** 2,
                             (flicker_1hz_ppm * 1e-6) ** 2)


# PACKETS

class ModelRecord(NamedTuple):
    times: np.ndarray           # OUT edges as the host timer captures them, s
    packet_start: np.ndarray    # start of every packet, s
    durations: np.ndarray       # every packet, s
    phase: np.ndarray           # 0 offset, 1 reference, 2 thermistor
    direction: np.ndarray       # +1 up, -1 down
    edge_packet: np.ndarray     # packet at which each edge of OUT falls
    v_ref: float                # reference voltage, V


def phase_voltages(params, rth_ratio, pin_pf=SENSE_PIN_PF):
    """Input of each phase as the plate's moves carry it, and the reference voltage."""
    v_ref = params.i_exc_ua * 1e-6 * R_REF
    unloaded = np.array([0.0, v_ref, rth_ratio * v_ref])
    times = nominal_time(params, unloaded, 1)
    loss = [0.0] + [sense_settling(params, rth_ratio, terminals, length, pin_pf)
                    for terminals, length in zip(PHASE_TERMINALS[1:], times[1:])]
    return unloaded * (1 - np.array(loss)), v_ref


def nominal_time(params, v_in, direction):
    i_int = params.i_int_na * 1e-9
    return (packet_charge(params, v_in) + fixed_charge(params, direction)) / i_int \
        + loop_time(params)


def loop_time(params):
    """The parts of a packet that do not scale with 1/I: the delay at each end and the
    reversal of VG."""
    return 2 * params.cmp_delay_ns * 1e-9 + reversal_time(params)


def packet_charge(params, v_in):
    """C_s V_in + Q_0, the charge that the ramp returns."""
    return params.c_s_pf * 1e-12 * np.asarray(v_in) + params.c_o_pf * 1e-12 * V_BG


def fixed_charge(params, direction):
    """C_int V_hys + Q_sw, where Q_sw is the charge the source delivers with the slot."""
    q_slot = np.where(np.asarray(direction) > 0, params.q0_up_fc, params.q0_down_fc) * 1e-15
    return effective_c_int(params) * params.cmp_hyst_mv * 1e-3 - q_slot


def simulate(params, rth_ratio, n_packets=PRODUCT_PACKETS, cycles=3, terms=Terms(),
             seed=SEED):
    """OUT record of whole cycles of three phases, starting with an offset phase."""
    rng = np.random.default_rng(seed)
    count = 3 * n_packets * cycles
    index = np.arange(count)
    phase = (index // n_packets) % 3
    direction = np.where(index % 2 == 0, 1, -1)
    voltages, v_ref = phase_voltages(params, rth_ratio)
    v_in = voltages[phase]

    # Nominal timing, for slot lengths, hold times and where to sample the input
    nominal = nominal_time(params, v_in, direction)
    start = np.concatenate(([0.0], np.cumsum(nominal)[:-1]))
    mean_time = nominal.mean()

    # Input: mains on the thermistor wires
    if terms.mains_v:
        phases = rng.uniform(0, 2 * math.pi, len(terms.mains_hz))
        mains = sum(np.sin(2 * math.pi * hz * start + offset)
                    for hz, offset in zip(terms.mains_hz, phases))
        v_in = v_in + terms.mains_v * np.where(phase == 2, mains, 0.0)

    current = packet_currents(params, nominal, direction, rng, terms)

    # Bias noise: I_exc and the I_ref that the copy cells follow share the core's, which
    # cancels in C_s V_in/I but not in the pedestal's Q_0/I.
    if terms.bias_noise:
        core = bias_sequence(rng, count, mean_time, params.core_white_ppb, params.core_1hz_ppm)
        v_in = v_in * (1 + core + bias_sequence(rng, count, mean_time, params.exc_white_ppb,
                                                params.exc_1hz_ppm))
        current = current * (1 + core + bias_sequence(rng, count, mean_time,
                                                      params.iref_white_ppb,
                                                      params.iref_1hz_ppm))

    # Charge noise at each end of a ramp: the bottom plate's kT/C and the crossing level
    c_s = params.c_s_pf * 1e-12
    level = np.zeros(count)
    if terms.cs_ktc:
        level += c_s * rng.normal(0, ktc_rms(c_s, params.temp_c), count)
    crossing = rng.normal(0, crossing_white_rms(params, terms), count)
    flicker = crossing_flicker(params, terms)
    if flicker:
        crossing += coloured_sequence(rng, count, mean_time, 0.0, flicker)
    level += effective_c_int(params) * crossing
    noise_charge = direction * (level - np.concatenate(([0.0], level[:-1])))

    # T_sub
    charge = packet_charge(params, v_in)
    durations = ((charge + fixed_charge(params, direction) + noise_charge
                  - unsettled_charge(params, charge, nominal)) / current
                 + loop_time(params))
    if np.any(durations <= 0):
        raise ParameterError("parameters give a packet of no length")
    packet_start = np.concatenate(([0.0], np.cumsum(durations)[:-1]))

    times, edge_packet = out_edges(packet_start, phase, terms, rng)
    return ModelRecord(times, packet_start, durations, phase, direction, edge_packet, v_ref)


def packet_currents(params, nominal, direction, rng, terms):
    """Held current of the delivering cell in every packet.

    The copy-cell slots repeat every four packets: up (M2 delivers, M3 hands to M1),
    down-even (M1 delivers, I_ref calibrates M2), up, down-odd (I_ref calibrates M3).
    """
    count = nominal.size
    index = np.arange(count)
    position = index % 4
    before = lambda shift: nominal[np.maximum(index - shift, 0)]
    current = np.empty(count)

    # M2: calibrated in the down-even slot, holds through two up slots
    up = direction > 0
    late = position == 0
    cal_up = np.where(late, before(3), before(1))
    hold_up = np.where(late, before(2) + before(1), 0.0) + 0.5 * nominal
    current[up] = held_current(params, 1, cal_up[up]) \
        * (1 + params.droop_ppm_per_us * 1e-6 * hold_up[up] * 1e6)

    # M1: calibrated from M3 in the up slot before; M3 calibrated in the down-odd slot
    down = ~up
    cal_down = before(1)
    hold_m3 = np.where(position == 1, before(1), before(3) + before(2) + before(1))
    current[down] = held_current(params, -1, cal_down[down]) \
        * (1 + params.droop_ppm_per_us * 1e-6 * hold_m3[down] * 1e6)

    if terms.hold_ktc:
        sigma = hold_current_noise(params)
        calibration = index // 4
        m2 = rng.normal(0, sigma, calibration[-1] + 2)
        m3 = rng.normal(0, sigma, calibration[-1] + 2)
        m1 = rng.normal(0, sigma, count)
        # An up packet at position 0 uses the M2 calibrated in the cycle before.
        m2_index = np.where(position == 0, calibration - 1, calibration) + 1
        # Both down packets of a cycle use the M3 calibrated in the cycle before.
        m3_index = calibration
        error = np.where(up, m2[m2_index], m3[m3_index] + m1[np.maximum(index - 1, 0)])
        current = current * (1 + error)
    return current


def out_edges(packet_start, phase, terms, rng, toggle=1):
    """OUT as the sequencer drives it: CMP in the offset phase, else toggled at every up packet."""
    cmp = (np.arange(packet_start.size) % 2 == 0).astype(int)
    toggled = (toggle + np.cumsum(cmp)) % 2
    level = np.where(phase == 0, cmp, toggled)
    change = np.concatenate(([True], level[1:] != level[:-1]))
    edge_packet = np.flatnonzero(change)
    times = packet_start[edge_packet]
    if terms.timer:
        offset = rng.uniform(0, 1)
        times = np.floor(times * TIMER_HZ + offset) / TIMER_HZ
    return times, edge_packet


# HOST READINGS

def cycle_readings(record, n_packets, window_s=WINDOW_S, skip=SKIP):
    """The host's reading of every whole cycle after the first."""
    cycle_length = 3 * n_packets
    cycles = record.phase.size // cycle_length
    readings = []
    for cycle in range(1, cycles):
        first = np.searchsorted(record.edge_packet, cycle * cycle_length) - 2
        last = np.searchsorted(record.edge_packet, (cycle + 1) * cycle_length) + 3
        if last > record.times.size:
            break
        readings.append(host.decode(record.times[first:last], n_packets, skip=skip,
                                    window_s=window_s))
    if not readings:
        raise host.RecordError("model record holds no whole cycle after the first")
    return readings


class Resolution(NamedTuple):
    resolution_uv: float        # V_ref * M, rms over the cycles
    phase_noise_uv: float       # thermistor phase alone, against the long means
    m_mean: float
    phases: int


def resolution(params, rth_ratio, n_packets=PRODUCT_PACKETS, window_s=WINDOW_S,
               cycles=RESOLUTION_CYCLES, terms=Terms(), seed=SEED):
    """Input-referred noise of readings whose phases each average window_s."""
    record = simulate(params, rth_ratio, n_packets, cycles + 2, terms, seed)
    readings = cycle_readings(record, n_packets, window_s)[:cycles]
    m = np.array([reading.m for reading in readings])
    t_off = np.array([reading.t_off for reading in readings])
    t_ref = np.array([reading.t_ref for reading in readings])
    t_x = np.array([reading.t_x for reading in readings])
    phase_v = record.v_ref * (t_x - t_off.mean()) / (t_ref.mean() - t_off.mean())
    return Resolution(
        resolution_uv=float(np.std(m, ddof=1) * record.v_ref * 1e6),
        phase_noise_uv=float(np.std(phase_v, ddof=1) * 1e6),
        m_mean=float(m.mean()),
        phases=len(readings),
    )


def short_reading(params, rth_ratio, n_packets, terms=Terms.silent()):
    """The host's reading of a short-mode record without noise, as the transistors give."""
    record = simulate(params, rth_ratio, n_packets, 3, terms)
    return cycle_readings(record, n_packets, window_s=None)[0]


def ratio_error_ppm(params, rth_ratio, n_packets=PRODUCT_PACKETS, window_s=WINDOW_S,
                    terms=Terms.silent()):
    """Ratio error of one noiseless reading, ppm of full scale."""
    record = simulate(params, rth_ratio, n_packets, 3, terms)
    reading = cycle_readings(record, n_packets, window_s)[0]
    return (reading.m - rth_ratio) * 1e6


def with_changes(params, **changes):
    return replace(params, **changes)
