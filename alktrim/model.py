"""Small-signal model of the band-pass, built from terms fitted on block runs."""

import dataclasses

import numpy as np

from . import response, search

BOLTZMANN = 1.380649e-23
SOURCE_OHM = 1e3
TRIM_TONE = 1.94e6
TRIM_CODE_K = 4
LIMIT_PCT = 2.0

# NODES
# VIN is Y of A behind the 1 kOhm source, XA and XB the X terminals, V1 and V2 the capacitor nodes
VIN, XA, V1, V2, XB = range(5)
NODES = 5


class ModelError(Exception):
    pass


@dataclasses.dataclass
class Conveyor:
    r_x: float          # ohm, X resistance
    follow: float       # X voltage over Y voltage with no X current
    follow_delay: float  # s, delay of the X voltage behind Y, from the phase of the follower
    gain: float         # Z current over X current at low frequency
    delay: float        # s, mirror delay, the phase of the Z current at the trim tone less that of the lag
    g_z: float          # S, Z output conductance
    c_z: float          # F, Z capacitance
    g_y: float          # S, Y input conductance
    c_y: float          # F, Y input capacitance
    c_x: float          # F, X node capacitance inside the block, copied to Z with the X current
    d_z: float = 0.0    # F s, s^2 term of the Z admittance, from the change of its real part at the trim tone
    lag: float = 0.0    # s, mirror pole from the fall of the Z current's magnitude at the trim tone
    l_x: float = 0.0    # H, X inductance from the imaginary part of the X impedance at the trim tone
    y_lead: float = 0.0  # s, Y current over the derivative of the X current leaving the block


@dataclasses.dataclass
class Dac:
    k_bits: list        # K of each code bit alone
    g_z_bits: list      # S, Z conductance that each selected bit adds to code 0
    c_z_bits: list      # F, Z capacitance that each selected bit adds to code 0
    d_z_bits: tuple = ()  # F s, s^2 term of the Z admittance that each selected bit adds
    z_pair: tuple = (0.0, 0.0, 0.0)  # S, F and F s of the Z admittance per unit of pair_product
    delay_codes: tuple = ()  # codes at which B's mirror delay and lag were fitted, rising
    delays: tuple = ()  # s, B's mirror delay at each of delay_codes
    lags: tuple = ()    # s, B's mirror lag at each of delay_codes


@dataclasses.dataclass
class Bank:
    c_fixed: float      # F, bank at trim code 0
    c_bits: list        # F, added by each trim bit
    coupling: tuple = ()  # F at every trim code, what the bank reads beyond the sum of its bits

    def capacitance(self, trim):
        trim = np.asarray(trim)
        value = self.c_fixed + sum(c * ((trim >> bit) & 1) for bit, c in enumerate(self.c_bits))
        if len(self.coupling):
            value = value + np.asarray(self.coupling)[trim]
        return value


@dataclasses.dataclass
class Buffer:
    gain: float         # VOUT over V2 at low frequency, 2 pF load
    pole: float         # s, time constant of its output pole
    g_y: float
    c_y: float


@dataclasses.dataclass
class Parameters:
    conveyor_a: Conveyor
    conveyor_b: Conveyor  # gain unused, the code sets it through dac
    dac: Dac
    bank1: Bank
    bank2: Bank
    buffer: Buffer
    r1: float
    r2: float
    c_r1: float         # F, half the distributed capacitance of R1, at each end
    c_r2: float
    c_v1: float         # F, xcv1
    c_lead_a: float     # F, xcl1 from X_A to V2
    c_lead_b: float     # F, xcl2 on X_B
    c_wire_v1: float
    c_wire_v2: float
    c_wire_xa: float
    c_wire_xb: float
    temp: float = 27.0  # C
    r1_high: float = 0.0  # ohm, the rhigh segment within r1
    r2_high: float = 0.0
    c_cross_a: float = 0.0  # F, xcx across R1 from X_A to V1
    c_v1_v2: float = 0.0    # F, from V1 to V2 inside the network, outside both banks


# TERMS

def r_prime(r, conveyor):
    return r + conveyor.r_x


def k_of_code(dac, code):
    code = np.asarray(code)
    return sum(k * ((code >> bit) & 1) for bit, k in enumerate(dac.k_bits))


def pair_product(code):
    """Sum of the weight products of every pair of selected bits, (code^2 - sum of 4^bit) / 2."""
    code = np.asarray(code)
    return (code ** 2 - sum(4 ** bit * ((code >> bit) & 1) for bit in range(4))) // 2


def z_admittance_b(parameters, code, s):
    """Z admittance of B: code 0, each selected bit, and a term in the pair product, because the selected
    groups load each other's gate line and the Z capacitance grows faster than K."""
    code = np.asarray(code)
    b, dac = parameters.conveyor_b, parameters.dac
    pairs = pair_product(code)
    terms = []
    for own, bits, pair in zip((b.g_z, b.c_z, b.d_z), (dac.g_z_bits, dac.c_z_bits, dac.d_z_bits), dac.z_pair):
        terms.append(own + sum(value * ((code >> bit) & 1) for bit, value in enumerate(bits)) + pair * pairs)
    return terms[0] + s * terms[1] + s ** 2 * terms[2]


def mirror(gain, delay, s, lag=0.0):
    return gain * np.exp(-s * delay) / (1 + s * lag)


def phase_delay(delay, lag, frequency=TRIM_TONE):
    """The delay that gives a mirror's phase at the frequency, lag included."""
    omega = 2 * np.pi * frequency
    return delay + np.arctan(omega * lag) / omega


def delay_of_code(dac, code, conveyor):
    """B's mirror delay and lag at a code, interpolated in code between the fitted codes; the conveyor's
    own values where none were fitted."""
    if not len(dac.delay_codes):
        return conveyor.delay, conveyor.lag
    codes = np.asarray(dac.delay_codes, float)
    if (len(dac.delays) != codes.size or len(dac.lags) != codes.size or np.any(np.diff(codes) <= 0)
            or not np.all(np.isfinite(dac.delays)) or not np.all(np.isfinite(dac.lags))):
        raise ModelError(f"B's delays {list(dac.delays)} and lags {list(dac.lags)} do not fit the codes {list(codes)}")
    return np.interp(code, codes, dac.delays), np.interp(code, codes, dac.lags)


def x_admittance(conveyor, s):
    return 1 / (conveyor.r_x + s * conveyor.l_x)


def follower(conveyor, s):
    return conveyor.follow * np.exp(-s * conveyor.follow_delay)


def buffer_gain(buffer, s):
    return buffer.gain / (1 + s * buffer.pole)


def c1_node(parameters, trim):
    """Every capacitance from V1 to ground outside the conveyors."""
    return parameters.bank1.capacitance(trim) + parameters.c_v1 + parameters.c_wire_v1 + parameters.c_r1


def c2_node(parameters, trim):
    """Every capacitance from V2 to ground outside the conveyors; xcl1 is stamped on its own."""
    return parameters.bank2.capacitance(trim) + parameters.c_wire_v2


# IDEAL FORM

def ideal_transfer(s, c1, c2, r1p, r2p, k):
    return s * c1 * r2p / (s ** 2 * c1 * c2 * r1p * r2p + s * c2 * r2p + k)


def ideal_f0(c1, c2, r1p, r2p, k):
    return np.sqrt(k / (c1 * c2 * r1p * r2p)) / (2 * np.pi)


def ideal_q(c1, c2, r1p, r2p, k):
    return np.sqrt(k * c1 * r1p / (c2 * r2p))


# NODAL SOLUTION

def node_matrix(parameters, code, trim, s):
    """Admittance matrix of VIN, XA, V1, V2 and XB, and the source vector for 1 V behind 1 kOhm."""
    p, a, b = parameters, parameters.conveyor_a, parameters.conveyor_b
    delay_b, lag_b = delay_of_code(p.dac, code, b)
    t_a = mirror(a.gain, a.delay, s, a.lag)
    t_b = mirror(k_of_code(p.dac, code), delay_b, s, lag_b)
    f_a, f_b = follower(a, s), follower(b, s)
    # The X current is a small difference of the Y and X voltages, so the X impedance keeps its
    # inductance, a few per cent of rX at the trim tone.
    y_a, y_b = x_admittance(a, s), x_admittance(b, s)
    stamps = [
        # source and Y of A, whose current also follows the X current
        (VIN, VIN, 1 / SOURCE_OHM + a.g_y + s * a.c_y),
        (VIN, VIN, s * a.y_lead * f_a * y_a), (VIN, XA, -s * a.y_lead * y_a),
        # X of A and R1
        (XA, XA, y_a + s * (a.c_x + p.c_wire_xa + p.c_r1)),
        (XA, VIN, -f_a * y_a),
        (XA, XA, 1 / p.r1), (XA, V1, -1 / p.r1), (V1, XA, -1 / p.r1), (V1, V1, 1 / p.r1),
        # xcx across R1
        (XA, XA, s * p.c_cross_a), (XA, V1, -s * p.c_cross_a), (V1, XA, -s * p.c_cross_a), (V1, V1, s * p.c_cross_a),
        # V1 to V2 in the network, which V1's swing of several times V2 makes count
        (V1, V1, s * p.c_v1_v2), (V1, V2, -s * p.c_v1_v2), (V2, V1, -s * p.c_v1_v2), (V2, V2, s * p.c_v1_v2),
        # lead capacitor xcl1
        (XA, XA, s * p.c_lead_a), (XA, V2, -s * p.c_lead_a), (V2, XA, -s * p.c_lead_a), (V2, V2, s * p.c_lead_a),
        # Z of A into V2
        (V2, V2, a.g_z + s * a.c_z + s ** 2 * a.d_z),
        (V2, VIN, -t_a * f_a * y_a),
        (V2, XA, t_a * y_a),
        # V1 and V2 to ground
        (V1, V1, s * c1_node(p, trim)),
        (V2, V2, s * c2_node(p, trim)),
        # Y of B and of the buffer on V2
        (V2, V2, b.g_y + s * b.c_y + p.buffer.g_y + s * p.buffer.c_y),
        (V2, V2, s * b.y_lead * f_b * y_b), (V2, XB, -s * b.y_lead * y_b),
        # X of B, R2 to VCM and lead capacitor xcl2
        (XB, XB, y_b + s * (b.c_x + p.c_wire_xb + p.c_r2 + p.c_lead_b) + 1 / p.r2),
        (XB, V2, -f_b * y_b),
        # Z of B into V1
        (V1, V1, z_admittance_b(p, code, s)),
        (V1, V2, -t_b * f_b * y_b),
        (V1, XB, t_b * y_b),
    ]
    shape = np.broadcast_shapes(*(np.shape(value) for _, _, value in stamps))
    matrix = np.zeros(shape + (NODES, NODES), complex)
    for row, column, value in stamps:
        matrix[..., row, column] += value
    source = np.zeros(shape + (NODES,), complex)
    source[..., VIN] = 1 / SOURCE_OHM
    return matrix, source


def node_voltages(parameters, code, trim, frequency, source=None):
    """Node voltages for 1 V behind the source, or for the given source current vector."""
    s = 2j * np.pi * np.asarray(frequency, float)
    matrix, drive = node_matrix(parameters, code, trim, s)
    if source is not None:
        drive = np.broadcast_to(np.asarray(source, complex), drive.shape)
    return np.linalg.solve(matrix, drive[..., None])[..., 0]


def transfer(parameters, code, trim, frequency):
    """VOUT over the source voltage."""
    s = 2j * np.pi * np.asarray(frequency, float)
    return buffer_gain(parameters.buffer, s) * node_voltages(parameters, code, trim, frequency)[..., V2]


def tone_phase_deg(parameters, code, trim, frequency=TRIM_TONE):
    """Phase of VOUT against the VIN pin, as the tester reads it."""
    s = 2j * np.pi * frequency
    voltages = node_voltages(parameters, code, trim, frequency)
    return np.degrees(np.angle(buffer_gain(parameters.buffer, s) * voltages[..., V2] / voltages[..., VIN]))


def sweep_frequencies():
    """The transistor bench's grid: 400 points a decade from 200 kHz to 10 MHz."""
    return 10 ** np.arange(np.log10(200e3), np.log10(10e6) + 1e-9, 1 / 400)


def peak(parameters, code, trim):
    """f0, Q and gain at f0 of the model, measured as the transistors' response is."""
    frequency = sweep_frequencies()
    return response.peak(frequency, transfer(parameters, code, trim, frequency))


# NOISE

def transimpedance(parameters, code, trim, frequency, node, back=None):
    """VOUT per ampere into node (and out of node back), in ohm."""
    current = np.zeros(NODES)
    current[node] = 1.0
    if back is not None:
        current[back] = -1.0
    s = 2j * np.pi * np.asarray(frequency, float)
    voltages = node_voltages(parameters, code, trim, frequency, source=current)
    return buffer_gain(parameters.buffer, s) * voltages[..., V2]


def passive_noise(parameters, code, trim, frequency):
    """Output noise density of R1 and R2 alone through the model, V/rtHz."""
    kt4 = 4 * BOLTZMANN * (parameters.temp + 273.15)
    r1 = abs(transimpedance(parameters, code, trim, frequency, V1, XA)) ** 2 * kt4 / parameters.r1
    r2 = abs(transimpedance(parameters, code, trim, frequency, XB)) ** 2 * kt4 / parameters.r2
    return np.sqrt(r1 + r2)


def excess_noise_current(parameters, code, trim, frequency, measured):
    """Current density at V2, A/rtHz, that brings the model's output noise up to the measured density."""
    floor = passive_noise(parameters, code, trim, frequency)
    if not np.isfinite(measured) or measured <= floor:
        raise ModelError(f"output noise {measured:.3g} V/rtHz does not exceed the passive floor {floor:.3g} V/rtHz")
    return float(np.sqrt(measured ** 2 - floor ** 2) / abs(transimpedance(parameters, code, trim, frequency, V2)))


def output_noise(parameters, code, trim, frequency, excess):
    """Model output noise density with the fitted excess current at V2, V/rtHz."""
    extra = excess * abs(transimpedance(parameters, code, trim, frequency, V2))
    return np.sqrt(passive_noise(parameters, code, trim, frequency) ** 2 + extra ** 2)


# YIELD

def refine_peak(parameters, code, trim, start, steps=(0.01, 0.003, 0.001, 0.0003)):
    """Magnitude peak near start for a population, by parabolas in dB over log f of shrinking width.

    Each parabola may move the estimate by two steps at most; a last move that reaches that bound
    means the start was too far off, and fails.
    """
    logf = np.log(np.asarray(start, float))
    for step in steps:
        shifts = np.array([-step, 0.0, step]).reshape((3,) + (1,) * logf.ndim)
        db = 20 * np.log10(np.abs(transfer(parameters, code, trim, np.exp(logf + shifts))))
        curve = db[0] - 2 * db[1] + db[2]
        if np.any(curve >= 0):
            raise ModelError("no magnitude peak within the search step")
        move = 0.5 * step * (db[0] - db[2]) / curve
        if np.any(np.abs(move) >= 2 * step) and step == steps[-1]:
            raise ModelError("the peak search did not settle; its start was too far off")
        logf = logf + np.clip(move, -2 * step, 2 * step)
    return np.exp(logf)


def trim_population(parameters, codes=range(search.TOP_CODE + 1), aim=()):
    """The tester's search on every die: trim codes, and the count of dies whose crossing lay out of range."""
    phases = np.array([tone_phase_deg(parameters, TRIM_CODE_K, trim) for trim in codes])
    phases = phases.reshape(len(codes), -1)
    trims, outside = np.zeros(phases.shape[1], int), 0
    for die in range(phases.shape[1]):
        result = search.search(lambda trim: float(phases[trim, die]), aim)
        trims[die] = result.code
        outside += bool(result.out_of_range)
    return trims, outside


def share_within(f0, codes, limit_pct=LIMIT_PCT):
    """Per cent of dies whose f0 lies within limit_pct of 0.97 MHz sqrt(code) at every code and point.

    f0 has the shape (points, codes, dies).
    """
    f0 = np.asarray(f0, float)
    if f0.ndim != 3 or f0.shape[1] != len(codes) or not np.all(np.isfinite(f0)) or f0.size == 0:
        raise ModelError(f"f0 table of shape {f0.shape} does not fit {len(codes)} codes, or holds no finite values")
    target = response.UNIT_F0 * np.sqrt(np.asarray(codes, float))[None, :, None]
    error = np.abs(f0 / target - 1) * 100
    good = np.all(error <= limit_pct, axis=(0, 1))
    return 100.0 * np.count_nonzero(good) / good.size, error


DRIFT_SHARE = 1.0  # per cent of dies left out at each side of the drift band


def drift(f0, codes):
    """f0 error of every point and code against the same die's error at code 4 at the first point (the
    trim point), in per cent. f0 has the shape (points, codes) or (points, codes, dies)."""
    f0 = np.asarray(f0, float)
    if f0.ndim not in (2, 3) or f0.shape[1] != len(codes) or TRIM_CODE_K not in codes or not np.all(np.isfinite(f0)):
        raise ModelError(f"f0 table of shape {f0.shape} does not fit the codes {list(codes)}")
    target = response.UNIT_F0 * np.sqrt(np.asarray(codes, float)).reshape((1, -1) + (1,) * (f0.ndim - 2))
    error = f0 / target - 1
    return 100 * (error - error[:1, list(codes).index(TRIM_CODE_K)])


def drift_band(f0, codes, share=DRIFT_SHARE):
    """Lowest and highest drift over points and codes that hold all but share per cent of the dies at each side."""
    values = drift(f0, codes).reshape(len(f0), len(codes), -1)
    return (float(np.percentile(values.min(axis=(0, 1)), share)),
            float(np.percentile(values.max(axis=(0, 1)), 100 - share)))


@dataclasses.dataclass
class Mismatch:
    """One standard deviation of each local variation."""
    vt_p_unit: float    # V, DAC P unit
    vt_n_unit: float    # V, DAC N unit
    vt_p_ccii: float    # V, CCII P mirror unit
    vt_n_ccii: float    # V, CCII N mirror unit
    r1: float           # relative, rppd
    r2: float
    c_fixed: float      # relative, the fixed cap of a bank
    c_unit: float       # relative, one bank unit
    c_v1: float
    c_lead_a: float
    r_high: float = 0.0     # relative, the rhigh segment of R1 or R2
    die_high: float = 0.0   # relative, rhigh sheet resistance from die to die
    die_ppd: float = 0.0    # relative, rppd sheet resistance from die to die


UNITS_REFERENCE, UNITS_BIT = 2, (2, 4, 8, 16)


def draw(mismatch, count, seed):
    """Fixed-seed variations of count dies, as plain numbers that every supply and temperature point shares.

    The rhigh draws come last, so the other variations of a seed are those of a network without rhigh.
    """
    generator = np.random.default_rng(seed)
    units = UNITS_REFERENCE + sum(UNITS_BIT)
    draws = {
        "vt_p": generator.normal(0, mismatch.vt_p_unit, (count, units)),
        "vt_n": generator.normal(0, mismatch.vt_n_unit, (count, units)),
        "vt_ccii": generator.normal(0, 1, (count, 4)) * [mismatch.vt_p_ccii, mismatch.vt_p_ccii,
                                                        mismatch.vt_n_ccii, mismatch.vt_n_ccii],
        "r": generator.normal(0, 1, (count, 2)) * [mismatch.r1, mismatch.r2],
        "c_fixed": generator.normal(0, mismatch.c_fixed, (count, 2)),
        "c_bits": generator.normal(0, mismatch.c_unit, (count, 2, 5)) / np.sqrt(2.0 ** np.arange(5)),
        "c_v1": generator.normal(0, mismatch.c_v1, count),
        "c_lead_a": generator.normal(0, mismatch.c_lead_a, count),
    }
    draws["r_high"] = generator.normal(0, 1, (count, 2)) * mismatch.r_high
    # rhigh against rppd from die to die, the same on R1 and R2
    high, ppd = generator.normal(0, mismatch.die_high, count), generator.normal(0, mismatch.die_ppd, count)
    draws["ratio"] = (1 + high) / (1 + ppd) - 1
    return draws


def group_errors(vt, gm_id):
    """Current ratio error of each bit group against the reference units, for one polarity."""
    current = gm_id * vt
    reference = current[:, :UNITS_REFERENCE].mean(axis=1)
    errors, start = [], UNITS_REFERENCE
    for size in UNITS_BIT:
        errors.append(current[:, start:start + size].mean(axis=1) - reference)
        start += size
    return errors


def population(parameters, draws, gm_id_p, gm_id_n):
    """The nominal parameters of one supply and temperature point, moved by each die's draws."""
    p = parameters
    errors_p, errors_n = group_errors(draws["vt_p"], gm_id_p), group_errors(draws["vt_n"], gm_id_n)
    k_bits = [k * (1 + (ep + en) / 2) for k, ep, en in zip(p.dac.k_bits, errors_p, errors_n)]
    ccii = draws["vt_ccii"]
    ccii_error = (gm_id_p * (ccii[:, 1] - ccii[:, 0]) + gm_id_n * (ccii[:, 3] - ccii[:, 2])) / 2

    def resistor(total, high, side):
        # local draws on each segment, and the die's rhigh to rppd ratio on the rhigh part
        return ((total - high) * (1 + draws["r"][:, side])
                + high * (1 + draws["r_high"][:, side]) * (1 + draws["ratio"]))

    def bank(nominal, side):
        return Bank(nominal.c_fixed * (1 + draws["c_fixed"][:, side]),
                    [c * (1 + draws["c_bits"][:, side, bit]) for bit, c in enumerate(nominal.c_bits)],
                    nominal.coupling)

    return dataclasses.replace(
        p,
        conveyor_a=dataclasses.replace(p.conveyor_a, gain=p.conveyor_a.gain * (1 + ccii_error)),
        dac=dataclasses.replace(p.dac, k_bits=k_bits),
        bank1=bank(p.bank1, 0), bank2=bank(p.bank2, 1),
        r1=resistor(p.r1, p.r1_high, 0), r2=resistor(p.r2, p.r2_high, 1),
        c_v1=p.c_v1 * (1 + draws["c_v1"]), c_lead_a=p.c_lead_a * (1 + draws["c_lead_a"]))


def ideal_f0_of(parameters, code, trim):
    return ideal_f0(c1_node(parameters, trim), c2_node(parameters, trim), r_prime(parameters.r1, parameters.conveyor_a),
                    r_prime(parameters.r2, parameters.conveyor_b), k_of_code(parameters.dac, code))


def population_f0(parameters, nominal, code, trims):
    """f0 of every die at one code and its own trim code.

    The search starts from the nominal model's peak at the die's trim code, moved by the ratio of
    the die's ideal-form f0 to the nominal one: the ideal form alone lies about 10 % high at code 7,
    because it leaves out the conveyor terminals and delays.
    """
    trims = np.asarray(trims)
    start = np.empty(trims.shape)
    for trim in np.unique(trims):
        start[trims == trim] = peak(nominal, code, int(trim))[0] / ideal_f0_of(nominal, code, int(trim))
    return refine_peak(parameters, code, trims, start * ideal_f0_of(parameters, code, trims))
