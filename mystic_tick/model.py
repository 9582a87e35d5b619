"""Phase-domain model of the ADPLL loop: the linear z-domain loop and the quantised loop."""

import numpy as np

from mystic_tick import tdc_code

F_REF = 250e6
ALPHA = 2.0 ** -4
RHO = 2.0 ** -10
DELAY = 1  # REF cycles from a sample to the code it sets

# FIXED-POINT FORMATS
PHASE_BITS = 16  # Q5.16 phases, wrapping at 32 UI
PHASE_WRAP = 32 << PHASE_BITS
OTW_BITS = 8  # fine code with 8 fractional bits
GAIN_BITS = 7  # G in Q9.7
FINE_UNITS = 64  # FF[63:0] all set


# LINEAR LOOP
def open_loop(z, K, G, alpha=ALPHA, rho=RHO, delay=DELAY):
    """L(z): DCO phase out per phase error in, around the loop.

    K is the DCO's own signed gain, negative because a fine code adds load, and G is the
    unsigned magnitude that the filter applies to -phi_e.
    """
    z = np.asarray(z, dtype=complex)
    filter_ = alpha + rho / (1 - 1 / z)
    dco = z ** -1 / (1 - 1 / z)
    return -K * G * filter_ * dco * z ** -delay


def closed_loop(f, K, G, alpha=ALPHA, rho=RHO, f_ref=F_REF, delay=DELAY):
    """H at frequencies f (Hz): output phase per reference phase."""
    z = np.exp(2j * np.pi * np.asarray(f, dtype=float) / f_ref)
    gain = open_loop(z, K, G, alpha, rho, delay)
    return gain / (1 + gain)


def bandwidth(K, G, alpha=ALPHA, rho=RHO, f_ref=F_REF, delay=DELAY, points=20001):
    """-3 dB bandwidth (Hz) and peaking (dB) of the closed loop."""
    f = np.geomspace(f_ref * 1e-5, f_ref / 2, points)
    magnitude = 20 * np.log10(np.abs(closed_loop(f, K, G, alpha, rho, f_ref, delay)))
    peaking = max(float(magnitude.max()), 0.0)

    # Last crossing of -3 dB before Nyquist, interpolated in log frequency
    above = np.nonzero(magnitude >= -3)[0]
    if above.size == 0 or above[-1] == f.size - 1:
        raise ValueError("closed loop has no -3 dB point below Nyquist")
    i = above[-1]
    t = (magnitude[i] + 3) / (magnitude[i] - magnitude[i + 1])
    return float(np.exp(np.log(f[i]) + t * np.log(f[i + 1] / f[i]))), peaking


def natural_frequency(K, G, alpha=ALPHA, rho=RHO, f_ref=F_REF):
    """Continuous-time equivalents: natural frequency (Hz) and damping."""
    if K * G >= 0:
        raise ValueError("the loop needs K < 0 with G > 0: a fine code adds load")
    wn = np.sqrt(-K * G * rho) * f_ref
    return wn / (2 * np.pi), alpha * np.sqrt(-K * G) / (2 * np.sqrt(rho))


# QUANTISED LOOP
def to_fixed(value, bits):
    return int(np.floor(value * (1 << bits) + 0.5))


def wrap_error(phase_error):
    """Signed phase error, wrapped to [-16, 16) UI, in Q5.16."""
    return (phase_error + PHASE_WRAP // 2) % PHASE_WRAP - PHASE_WRAP // 2


class Logic:
    """The loop arithmetic, one call per REF cycle, in the logic's own integer formats."""

    INTEGRAL_BITS = PHASE_BITS + GAIN_BITS + 10  # fine codes, rho = 2^-10 by position

    def __init__(self, G, fine_preset, Nr, phase_offset=0.5):
        self.gain = to_fixed(G, GAIN_BITS)
        self.preset = to_fixed(fine_preset, OTW_BITS)
        self.step = int(np.floor(Nr * (1 << PHASE_BITS)))
        self.offset = to_fixed(phase_offset, PHASE_BITS) % PHASE_WRAP
        if not 0 < self.gain < 1 << 16 or not 0 <= self.preset < 1 << 14:
            raise ValueError("G or fine_preset is outside its register")
        self.phi_r = None
        self.integral = self.preset << (self.INTEGRAL_BITS - OTW_BITS)
        self.sigma = 0
        self.fine = self.preset >> OTW_BITS

    def cycle(self, k, cr, cn):
        """One REF cycle: sampled TDC code and counter words in, phase error and codes out."""
        count = tdc_code.select_count(k, cr, cn)
        phi_v = (count << PHASE_BITS) + tdc_code.xi_q16(k)
        if self.phi_r is None:
            self.phi_r = (phi_v + self.offset) % PHASE_WRAP
        else:
            self.phi_r = (self.phi_r + self.step) % PHASE_WRAP
        error = wrap_error(self.phi_r - phi_v)

        # Integral path in fine codes, held inside the fine range so it never winds up.
        # A higher fine code lowers the frequency, so the filter acts on -phi_e.
        product = -(error * self.gain)
        ceiling = (64 << self.INTEGRAL_BITS) - 1
        self.integral = min(max(self.integral + product, 0), ceiling)

        # Proportional path: alpha / rho = 2^6
        shift = self.INTEGRAL_BITS - OTW_BITS
        otw = (self.integral + (product << 6)) >> shift
        otw = min(max(otw, 0), (1 << 14) - 1)

        # First-order sigma-delta on the fraction; a carry on 63 gives all 64 fine units
        self.sigma += otw & 0xFF
        carry = self.sigma >> OTW_BITS
        self.sigma &= 0xFF
        self.fine = (otw >> OTW_BITS) + carry
        return dict(phi_e=error / (1 << PHASE_BITS), k=k, count=count, otw=otw, fine=self.fine)


def linear_ratios(K, fine_preset, n_preset):
    """DCO cycles per REF cycle at fine codes 0..64 on a linear law."""
    return n_preset + K * (np.arange(FINE_UNITS + 1) - fine_preset)


def measured_edges(edges):
    """TDC edges as an array, checked: 20 finite phases in UI, edge k within 1/8 UI of k/20."""
    edges = np.asarray(edges, dtype=float)
    if edges.shape != (tdc_code.STEPS,):
        raise ValueError(f"expected {tdc_code.STEPS} TDC edges, got shape {edges.shape}")
    if not np.all(np.isfinite(edges)):
        raise ValueError("TDC edges hold NaN or infinite values")
    ideal = np.arange(tdc_code.STEPS) / tdc_code.STEPS
    offset = (edges - ideal + 0.5) % 1.0 - 0.5
    if np.any(np.abs(offset) > 0.125):
        worst = int(np.argmax(np.abs(offset)))
        raise ValueError(f"TDC edge {worst} sits {offset[worst]:+.3f} UI from {ideal[worst]:.2f}")
    return edges


# Each sampler bit is high from its rising edge to its falling edge, ten codes later.
RISING_EDGE = np.rint(tdc_code.PHASES * tdc_code.STEPS).astype(int) % tdc_code.STEPS
FALLING_EDGE = (RISING_EDGE + tdc_code.STEPS // 2) % tdc_code.STEPS


def tdc_sample(theta, edges):
    """Code k that the samplers and the decoder give at DCO phase theta with measured edges."""
    rising = edges[RISING_EDGE]
    width = (edges[FALLING_EDGE] - rising) % 1.0
    bits = ((theta - rising) % 1.0 < width).astype(int)
    return tdc_code.decode(tdc_code.pattern(bits))


def sample(phase, edges=None):
    """Samplers at a DCO phase (UI, counted from a P0 rising edge): k, CR, CN.

    With edges (20 measured phases in UI, edge k in place of k/20) each sampler bit switches
    at its own measured edges and the word goes through the logic's decoder, so a misplaced
    edge moves the code boundaries as it does in the circuit.
    """
    cycles = int(np.floor(phase))
    theta = phase - cycles
    if edges is None:
        k = min(int(np.floor(theta * tdc_code.STEPS)), tdc_code.STEPS - 1)
    else:
        k = tdc_sample(theta, measured_edges(edges))
    count = cycles % 32
    # CN is the count before this cycle's edge while the counter may still be moving
    cn = (count - 1) % 32 if theta < 0.5 else count
    return k, count, cn


def code_phase(k, edges=None):
    """Middle of code k's bin in UI, ideal or between the measured edges."""
    if edges is None:
        return tdc_code.xi(k)
    tdc_code.xi(k)
    following = edges[(k + 1) % tdc_code.STEPS] + (1.0 if k == tdc_code.STEPS - 1 else 0.0)
    return float((edges[k] + following) / 2 % 1.0)


def step_response(K, G, fine_preset, Nr, step_ui=0.5, cycles=180, n_preset=None, ratios=None,
                  quantised=True, start_phase=0.3, detail=False, edges=None, logic=None):
    """Phase error phi_e (UI) per REF cycle after a phase step of step_ui at cycle 0.

    The DCO runs at n_preset cycles per REF cycle (default Nr) at the fine code fine_preset and
    moves by K per fine code (negative, since a code adds load), unless ratios gives cycles per
    REF cycle for fine codes 0..64. The quantised loop follows the logic cycle for cycle and
    samples with the measured TDC edges when edges is given. logic is the class that runs the
    loop arithmetic (Logic by default, or any class with its constructor and cycle(k, cr, cn)
    such as the RTL's twin in preset mode). The linear loop leaves out the TDC, the
    fixed-point formats, the sigma-delta and the rails.
    """
    if n_preset is None:
        n_preset = Nr
    if ratios is None:
        ratios = linear_ratios(K, fine_preset, n_preset)
    ratios = np.asarray(ratios, dtype=float)
    if ratios.shape != (FINE_UNITS + 1,):
        raise ValueError("ratios must give fine codes 0 to 64")

    if edges is not None:
        edges = measured_edges(edges)
    if not quantised:
        return _linear_step(K, G, fine_preset, Nr, n_preset, step_ui, cycles)

    logic = (logic or Logic)(G, fine_preset, Nr, phase_offset=step_ui)
    phase = start_phase
    code = logic.fine
    rows = []
    for n in range(cycles):
        k, cr, cn = sample(phase, edges)
        rows.append(logic.cycle(k, cr, cn))

        # The code from sample n drives the DCO from REF edge n+1 on
        phase += ratios[code]
        code = logic.fine
    phi_e = np.array([row["phi_e"] for row in rows])
    return (phi_e, rows) if detail else phi_e


def _linear_step(K, G, fine_preset, Nr, n_preset, step_ui, cycles):
    phi_e = np.zeros(cycles)
    integral = 0.0
    phi_r = step_ui
    phi_v = 0.0
    codes = [fine_preset] * (DELAY + 1)
    for n in range(cycles):
        if n:
            phi_r += Nr
            phi_v += n_preset + K * (codes[-(DELAY + 1)] - fine_preset)
        phi_e[n] = phi_r - phi_v
        integral += phi_e[n]
        codes.append(fine_preset - G * (ALPHA * phi_e[n] + RHO * integral))
    return phi_e
