"""The loop logic cycle by cycle in the RTL's integer formats: start-up, tracking, registers."""

import math

from mystic_tick import tdc_code

# FORMATS
PHASE_BITS = 16
PHASE_WRAP = 1 << 21
HALF_WRAP = 1 << 20
INTEGRAL_FRAC = 33  # integral path in fine codes, LSB 2^-33
OTW_FRAC = 8
CODE = 1 << INTEGRAL_FRAC
INTEGRAL_MIN = -(128 << INTEGRAL_FRAC)
INTEGRAL_MAX = (128 << INTEGRAL_FRAC) - 1
OTW_MAX = (1 << 14) - 1
SPACING_MAX = (1 << 14) - 1
TABLE_SIZE = 32  # band spacings held around the calibrated band
TABLE_HALF = 16
MAX_STEPS = 4  # band steps in one cycle
AID_HOLD = 15  # cycles after a firing in which the aid may not fire the other way
SPACING_RESET = 24 << OTW_FRAC
LEARN_BLOCKS = 4  # lock blocks after a band step's own block in which its learn may complete
BOOST_SHIFT = 3  # integral gain times 8 while abs(phi_e) is above the boost threshold
FEED_MARGIN = 20 << OTW_FRAC  # fine codes from the middle of the fine range to either threshold
GAIN_JOB_END = 20  # cycles of the gain update after a fed Nr write

# STATES
RESET, SEARCH, TABLE, CHOOSE, NORM16, NORM48, DIVIDE, PRESET, FILL, TRACK, FAIL = range(11)
STATE_NAMES = ["reset", "search", "table", "choose", "norm16", "norm48", "divide", "preset",
               "fill", "track", "fail"]
RESET_CYCLES = 4
SETTLE = 2
BAND_MEASURE = 8
GAIN_MEASURE = 32
DIVIDE_CYCLES = 16
HIGH_STEP = 52 << INTEGRAL_FRAC
LOW_STEP = 12 << INTEGRAL_FRAC
PRESET_MIN = 8 << INTEGRAL_FRAC
PRESET_MAX = 56 << INTEGRAL_FRAC

# REGISTERS
REG_NR, REG_LOOP, REG_REACH, REG_LOCK, REG_SLIP, REG_AID, REG_CTRL, REG_KNOM = range(8)
REG_STATUS, REG_FINE, REG_KHAT, REG_GAIN, REG_LOL, REG_BOOST = range(8, 14)
REGISTERS = 14
NR_RESET = 943718  # 14 + 2/5
ALPHA_RESET, RHO_RESET = 4, 10
REACH_RESET = 3
LOCK_RESET = 3277  # 0.05 UI
SLIP_RESET = 8 << PHASE_BITS
AID_RESET = 9830  # 0.15 UI per cycle
BOOST_RESET = 3 << (PHASE_BITS - 1)  # 1.5 UI
# Nominal K_hat over Nr^2 in the DCO measurement's units (Q8.8), from the typical band law
KNOM_RESET = 7767
LOL_MAX = (1 << 16) - 1


def wrap(value):
    """Signed Q5.16 value wrapped to [-16, 16) UI."""
    return (value + HALF_WRAP) % PHASE_WRAP - HALF_WRAP


def to_fixed(value, bits):
    """Nearest fixed-point integer, halves rounded up, as the first loop's model rounds."""
    return math.floor(value * (1 << bits) + 0.5)


def clamp(value, low, high):
    return low if value < low else high if value > high else value


def reciprocal(reach):
    """2^16 / (2 reach) rounded up, so a span times it gives the mean of 2 reach spacings."""
    return -(-(1 << 16) // (2 * reach))


class Logic:
    """adpll_core, one call of cycle() per REF_B rising edge.

    preset gives (coarse, fine Q6.8, gain Q9.7, Nr Q5.16, phase offset Q5.16) to start in
    track as the core's preset pins do, or None to run the whole start-up sequence.
    """

    def __init__(self, preset=None):
        self.preset = preset
        # registers
        self.nr = NR_RESET
        self.nr_shadow = NR_RESET
        self.nr_fed = NR_RESET
        self.alpha = ALPHA_RESET
        self.rho = RHO_RESET
        self.reach = REACH_RESET
        self.reach_used = REACH_RESET
        self.boost_threshold = BOOST_RESET
        self.lock_threshold = LOCK_RESET
        self.slip_threshold = SLIP_RESET
        self.aid_threshold = AID_RESET
        self.auto_restart = 1
        self.knom = KNOM_RESET
        self.lol_count = 0
        # sequence
        self.state = RESET
        self.count = 0
        self.preset_used = 0
        self.coarse = 64
        self.fine = 32
        self.phi_v = 0
        self.accumulator = 0
        self.bit = 6
        self.sar = 0
        self.floor = 0
        self.base = 0
        self.entry = 0
        self.frequencies = [0] * 15
        self.centre = 64
        self.f16 = 0
        self.nr_square = 0
        self.nominal = 0
        self.difference = 0
        self.gain = 0
        self.remainder = 0
        self.divisor = 0
        self.integral_preset = 0
        self.spacings = [SPACING_RESET] * TABLE_SIZE
        self.mean_raw = 0
        self.mean = SPACING_RESET
        self.cal_fail = 0
        # gain update after fed Nr writes
        self.gain_cal = 0
        self.nr_cal = 0
        self.job = 0
        self.job_remainder = 0
        self.job_divisor = 0
        self.job_quotient = 0
        # track
        self.first = 0
        self.phi_r = 0
        self.integral = 0
        self.sigma = 0
        self.otw = 0
        self.phi_e = 0
        self.delta = 0
        self.aid_valid = 0
        self.aid_blocked = 0
        self.aid_hold = 0
        self.aid_negative = 0
        self.locked_before = 0
        self.aid_fired = 0
        self.aid_estimate = 0
        self.steps = 0
        self.block_count = 0
        self.block_sum = 0
        self.block_signed = 0
        self.block_previous = 0
        self.lock = 0
        self.learn = 0
        self.learn_index = 0
        self.learn_up = 0
        self.learn_start = 0
        self.lol_event = 0
        self.boost = 0
        self.recalibrated = 0

    # REGISTER BUS
    def read(self, address):
        if address == REG_NR:
            return self.nr_shadow
        if address == REG_LOOP:
            return self.alpha | self.rho << 4
        if address == REG_REACH:
            return self.reach
        if address == REG_LOCK:
            return self.lock_threshold
        if address == REG_SLIP:
            return self.slip_threshold
        if address == REG_AID:
            return self.aid_threshold
        if address == REG_CTRL:
            return self.auto_restart
        if address == REG_KNOM:
            return self.knom
        if address == REG_STATUS:
            return (self.lock | self.cal_fail << 1 | self.en << 2 | self.state << 4
                    | self.coarse << 8)
        if address == REG_FINE:
            return self.fine | ((self.integral >> (INTEGRAL_FRAC - OTW_FRAC)) & 0xFFFF) << 8
        if address == REG_KHAT:
            return self.difference & ((1 << 27) - 1)
        if address == REG_GAIN:
            return self.gain
        if address == REG_LOL:
            return self.lol_count
        if address == REG_BOOST:
            return self.boost_threshold
        return 0

    @property
    def en(self):
        return int(self.lock and self.state == TRACK)

    def outputs(self):
        """FC and the fine code shown between this edge and the next."""
        if self.state == RESET and self.preset is not None and not self.preset_used:
            return self.preset[0], self.preset[1] >> OTW_FRAC
        return self.coarse, self.fine

    # ONE REF CYCLE
    def cycle(self, tdc, count_ref, count_neg, write=None):
        k = tdc_code.decode(tdc)
        count = tdc_code.select_count(k, count_ref, count_neg)
        phi_v = (count << PHASE_BITS) + tdc_code.xi_q16(k)
        step = (phi_v - self.phi_v) % PHASE_WRAP
        self.phi_v = phi_v
        self.aid_fired = 0
        self.aid_estimate = 0
        self.steps = 0
        self.lol_event = 0
        self.recalibrated = 0
        restart = False

        # Nr feed-forward: G times the change from the Nr already fed, the reference phase
        # takes the fed Nr one edge later. A change that the bands cannot absorb recalibrates.
        state = self.state
        tracking = state == TRACK and not self.first
        feed = (self.nr_fed - self.nr_shadow) * self.gain if tracking else 0
        recalibrate = abs(feed) > ((self.mean << 2) + FEED_MARGIN) << 15
        fed = tracking and self.nr_fed != self.nr_shadow and not recalibrate
        feed_forward = 0 if recalibrate else feed << 10
        preset_start = state == RESET and self.preset is not None and not self.preset_used
        if state == RESET:
            self._reset_state(phi_v)
        elif state == SEARCH:
            self._search(step)
        elif state == TABLE:
            self._table(step)
        elif state == CHOOSE:
            self._choose()
        elif state in (NORM16, NORM48):
            self._normalise(step)
        elif state == DIVIDE:
            self._divide()
        elif state == PRESET:
            self._preset()
        elif state == FILL:
            self._fill()
        elif state == TRACK:
            restart = self._track(phi_v, feed_forward)
        if recalibrate:
            restart = True
            self.recalibrated = 1

        if self.job:
            self._gain_step()
        if state == TRACK:
            self.nr = self.nr_fed
            if fed:
                self.nr_fed = self.nr_shadow
                self.job = 1

        # register writes after the cycle's own update, as the flip-flops take them
        if write is not None:
            address, data = write
            if address == REG_NR:
                self.nr_shadow = data & (PHASE_WRAP - 1)
                if state != TRACK and not preset_start:
                    restart = True
            elif address == REG_LOOP:
                self.alpha = data & 15
                self.rho = data >> 4 & 15
            elif address == REG_REACH:
                self.reach = max(data & 7, 1)
            elif address == REG_LOCK:
                self.lock_threshold = data & 0xFFFF
            elif address == REG_SLIP:
                self.slip_threshold = data & (PHASE_WRAP - 1)
            elif address == REG_AID:
                self.aid_threshold = data & 0xFFFF
            elif address == REG_CTRL:
                self.auto_restart = data & 1
                if data & 2:
                    restart = True
            elif address == REG_KNOM:
                self.knom = data & 0xFFFF
            elif address == REG_BOOST:
                self.boost_threshold = data & (PHASE_WRAP - 1)
        if restart:
            self._restart()
        return self.state

    def _restart(self):
        """The sequence from reset on the latest Nr written."""
        self.state = RESET
        self.count = 0
        self.coarse = 64
        self.fine = 32
        self.lock = 0
        self.cal_fail = 0
        self.preset_used = 1
        self.nr = self.nr_shadow
        self.nr_fed = self.nr_shadow
        self.job = 0

    # GAIN UPDATE
    # G follows Nr as (Nr_cal / Nr)^2, because a load-tuned ring's gain per fine code goes
    # as f^2. Three products on the start-up multiplier, then a 17-bit restoring divide.
    def _gain_step(self):
        job = self.job
        if job == 1:
            self.job_remainder = self.nr_cal * self.nr_cal
        elif job == 2:
            self.job_remainder *= self.gain_cal
        elif job == 3:
            nr = self.nr_fed >> 8
            self.job_divisor = (nr * nr) << 16
            self.job_quotient = 0
        else:
            if self.job_remainder >= self.job_divisor:
                self.job_remainder -= self.job_divisor
                self.job_quotient |= 1 << (GAIN_JOB_END - job)
            self.job_divisor >>= 1
        if job == GAIN_JOB_END:
            self.gain = min(self.job_quotient, 0xFFFF)
            self.job = 0
        else:
            self.job += 1

    # START-UP
    def _reset_state(self, phi_v):
        if self.preset is not None and not self.preset_used:
            coarse, fine, gain, nr, offset = self.preset
            self.preset_used = 1
            self.nr = nr
            self.nr_shadow = nr
            self.nr_fed = nr
            self.gain = gain
            self.centre = coarse
            self.coarse = coarse
            self._enter_track(fine << (INTEGRAL_FRAC - OTW_FRAC), offset)
            self._track(phi_v, 0)
            return
        self.preset_used = 1
        if self.count < RESET_CYCLES - 1:
            self.count += 1
            return
        self.state = SEARCH
        self.reach_used = self.reach
        self.bit = 6
        self.sar = 0
        self.floor = 0
        self._trial(64)

    def _trial(self, coarse):
        self.coarse = coarse
        self.fine = 32
        self.count = 0
        self.accumulator = 0

    def _measure(self, step, length):
        """True on the last cycle of a measurement, with the sum of length steps in accumulator."""
        if self.count >= SETTLE:
            self.accumulator += step
        if self.count == SETTLE + length - 1:
            return True
        self.count += 1
        return False

    def _search(self, step):
        if not self._measure(step, BAND_MEASURE):
            return
        frequency = self.accumulator
        # A trial below the last slow one cannot be slower than it, so a lower count is an alias.
        fast = frequency >= self.nr << 3 or frequency < self.floor
        if fast:
            self.sar |= 1 << self.bit
        else:
            self.floor = frequency
        if self.bit > 0:
            self.bit -= 1
            self._trial(self.sar | 1 << self.bit)
            return
        self.base = clamp(self.sar - self.reach_used, 0, 127 - 2 * self.reach_used)
        self.entry = 0
        self.state = TABLE
        self._trial(self.base)

    def _table(self, step):
        if not self._measure(step, BAND_MEASURE):
            return
        self.frequencies[self.entry] = self.accumulator
        if self.entry == 2 * self.reach_used:
            self.state = CHOOSE
            self.count = 0
            return
        self.entry += 1
        self._trial(self.base + self.entry)

    def _choose(self):
        target = self.nr << 3
        last = 2 * self.reach_used
        best, best_error = 0, abs(self.frequencies[0] - target)
        for entry in range(1, last + 1):
            error = abs(self.frequencies[entry] - target)
            if error < best_error:
                best, best_error = entry, error
        if self.frequencies[0] < target or self.frequencies[last] > target:
            self._fail()
            return
        self.centre = self.base + best
        self.state = NORM16
        self.coarse = self.centre
        self.fine = 16
        self.count = 0
        self.accumulator = 0

    def _normalise(self, step):
        if self.state == NORM16 and self.count == 0:
            self.nr_square = ((self.nr >> 5) * (self.nr >> 5)) >> 16
        elif self.state == NORM16 and self.count == 1:
            self.nominal = (self.nr_square * self.knom) >> 8
        if not self._measure(step, GAIN_MEASURE):
            return
        if self.state == NORM16:
            self.f16 = self.accumulator
            self.state = NORM48
            self.fine = 48
            self.count = 0
            self.accumulator = 0
            return
        self.difference = self.f16 - self.accumulator
        nominal = self.nominal
        in_range = (4 * self.difference >= nominal and self.difference <= 4 * nominal
                    and self.difference > 1 << 17)
        if not in_range:
            self._fail()
            return
        self.state = DIVIDE
        self.fine = 32
        self.count = 0
        self.gain = 0
        self.remainder = 1 << 33
        self.divisor = self.difference << 15

    def _divide(self):
        if self.count == 0:
            span = self.frequencies[0] - self.frequencies[2 * self.reach_used]
            self.mean_raw = (span * reciprocal(self.reach_used)) >> 16
        bit = DIVIDE_CYCLES - 1 - self.count
        if self.remainder >= self.divisor:
            self.remainder -= self.divisor
            self.gain |= 1 << bit
        self.divisor >>= 1
        if self.count == DIVIDE_CYCLES - 1:
            self.state = PRESET
            self.count = 0
            return
        self.count += 1

    def _preset(self):
        error = self.f16 - (self.nr << 5)
        preset = (16 << INTEGRAL_FRAC) + ((error * self.gain) << 5)
        if not PRESET_MIN <= preset <= PRESET_MAX:
            self._fail()
            return
        self.integral_preset = preset
        self.state = FILL
        self.count = 0
        self.fine = preset >> INTEGRAL_FRAC

    def _fill_difference(self, entry):
        """Measured spacing of an entry's band pair, the mean beyond them, at least half the mean."""
        pair = self.centre - TABLE_HALF + entry - self.base
        if 0 <= pair < 2 * self.reach_used:
            difference = self.frequencies[pair] - self.frequencies[pair + 1]
        else:
            difference = self.mean_raw
        return max(difference, self.mean_raw >> 1)

    def _fill(self):
        if self.count < TABLE_SIZE:
            difference = self._fill_difference(self.count)
            self.spacings[self.count] = clamp((difference * self.gain) >> 18, 0, SPACING_MAX)
            self.count += 1
            return
        self.mean = clamp((self.mean_raw * self.gain) >> 18, 0, SPACING_MAX)
        self.count = 0
        self._enter_track(self.integral_preset, 0)

    def _fail(self):
        self.state = FAIL
        self.count = 0
        self.cal_fail = 1
        self.coarse = 64
        self.fine = 32

    # TRACK
    def _enter_track(self, integral, offset):
        self.state = TRACK
        self.first = 1
        self.integral = integral
        self.offset = offset
        self.sigma = 0
        self.aid_valid = 0
        self.aid_blocked = 0
        self.aid_hold = 0
        self.block_count = 0
        self.block_sum = 0
        self.block_signed = 0
        self.block_previous = 0
        self.learn = 0
        self.gain_cal = self.gain
        self.nr_cal = self.nr >> 8
        self.job = 0

    def _index(self, coarse):
        return coarse - self.centre + TABLE_HALF

    def _spacing(self, coarse):
        """Spacing from band coarse to coarse + 1, the start-up mean beyond the table."""
        index = self._index(coarse)
        return self.spacings[index] if 0 <= index < TABLE_SIZE else self.mean

    def _track(self, phi_v, feed_forward):
        self.locked_before = self.lock
        if self.first:
            self.phi_r = (phi_v + self.offset) % PHASE_WRAP
        else:
            self.phi_r = (self.phi_r + self.nr) % PHASE_WRAP
        phi_e = wrap(self.phi_r - phi_v)

        # filter paths, in integral LSBs
        product = -(phi_e * self.gain)
        self.boost = int(not self.first and abs(self.phi_e) > self.boost_threshold)
        rho = max(self.rho - BOOST_SHIFT, 0) if self.boost else self.rho
        integral_term = (product << 10) >> rho
        proportional = (product << 10) >> self.alpha

        # frequency aid on two consecutive same-sign changes of phi_e
        delta = wrap(phi_e - self.phi_e)
        aid = 0
        if self.aid_valid == 2 and not self.aid_blocked:
            same_sign = (delta > 0 and self.delta > 0) or (delta < 0 and self.delta < 0)
            estimate = delta if abs(delta) <= abs(self.delta) else self.delta
            reverse = self.aid_hold and (estimate < 0) != self.aid_negative
            if same_sign and abs(estimate) > self.aid_threshold and not reverse:
                aid = -(estimate * self.gain) << 10
                self.aid_fired = 1
                self.aid_estimate = estimate
        self.aid_blocked = self.aid_fired
        if self.aid_fired:
            self.aid_hold = AID_HOLD
            self.aid_negative = int(self.aid_estimate < 0)
        elif self.aid_hold:
            self.aid_hold -= 1
        self.aid_valid = min(self.aid_valid + 1, 2)
        self.delta = delta
        self.phi_e = phi_e

        # band steps from the total code
        total = self.integral + integral_term + aid + feed_forward
        start = total
        coarse = self.coarse
        run_off = 0
        shift = INTEGRAL_FRAC - OTW_FRAC
        if total > HIGH_STEP:
            for _ in range(MAX_STEPS):
                if total <= HIGH_STEP:
                    break
                if coarse == 127:
                    run_off = 1
                    break
                total -= self._spacing(coarse) << shift
                coarse += 1
                self.steps += 1
        elif total < LOW_STEP:
            for _ in range(MAX_STEPS):
                if total >= LOW_STEP:
                    break
                if coarse == 0:
                    run_off = 1
                    break
                coarse -= 1
                total += self._spacing(coarse) << shift
                self.steps += 1
        integral = clamp(total, INTEGRAL_MIN, INTEGRAL_MAX)

        otw = clamp((integral + proportional) >> (INTEGRAL_FRAC - OTW_FRAC), 0, OTW_MAX)
        self.sigma += otw & 0xFF
        carry = self.sigma >> OTW_FRAC
        self.sigma &= 0xFF
        self.fine = (otw >> OTW_FRAC) + carry
        self.otw = otw

        # lock on a 16-cycle block mean
        magnitude = abs(phi_e)
        block_end = self.block_count == 15
        passed = block_end and self.block_sum + magnitude < self.lock_threshold << 4
        if passed:
            self.lock = 1
        signed_sum = self.block_signed + phi_e
        steady = block_end and abs(signed_sum - self.block_previous) < self.lock_threshold << 4

        # table learning once settled after a single band step
        index = self._index(min(coarse, self.coarse))
        if self.steps == 1 and not self.aid_fired and 0 <= index < TABLE_SIZE:
            self.learn = 1
            self.learn_up = int(coarse > self.coarse)
            self.learn_index = index
            self.learn_start = start >> (INTEGRAL_FRAC - OTW_FRAC)
        elif self.steps:
            self.learn = 0
        elif block_end and self.learn == 1:
            self.learn = 2
        elif (passed or steady) and self.learn >= 2:
            settled = integral >> (INTEGRAL_FRAC - OTW_FRAC)
            spacing = self.learn_start - settled if self.learn_up else settled - self.learn_start
            self.spacings[self.learn_index] = clamp(spacing, self.mean >> 1, SPACING_MAX)
            self.learn = 0
        elif block_end and self.learn >= 2:
            self.learn = 0 if self.learn == LEARN_BLOCKS + 1 else self.learn + 1
        self.block_sum = 0 if block_end else self.block_sum + magnitude
        if block_end:
            self.block_previous = signed_sum
        self.block_signed = 0 if block_end else signed_sum
        self.block_count = (self.block_count + 1) & 15

        self.integral = integral
        self.coarse = coarse
        slip = not self.first and (magnitude > self.slip_threshold or run_off)
        locked = self.locked_before
        self.first = 0
        if slip:
            self.lol_event = locked
            self.lol_count = min(self.lol_count + locked, LOL_MAX)
            self.lock = 0
            return bool(self.auto_restart)
        return False


class PresetLogic:
    """Preset-mode start with the call shape of model.Logic: cycle(k, cr, cn)."""

    def __init__(self, G, fine_preset, Nr, phase_offset=0.5, coarse=64):
        gain = to_fixed(G, 7)
        fine = to_fixed(fine_preset, OTW_FRAC)
        nr = math.floor(Nr * 65536)
        offset = to_fixed(phase_offset, PHASE_BITS) % PHASE_WRAP
        if not 0 < gain < 1 << 16 or not 0 <= fine < 1 << 14:
            raise ValueError("G or fine_preset is outside its register")
        self.logic = Logic(preset=(coarse, fine, gain, nr, offset))
        self.fine = fine >> OTW_FRAC

    def cycle(self, k, cr, cn):
        logic = self.logic
        logic.cycle(tdc_code.TABLE[k], cr, cn)
        self.fine = logic.fine
        return dict(phi_e=logic.phi_e / 65536, k=k,
                    count=tdc_code.select_count(k, cr, cn), otw=logic.otw, fine=logic.fine,
                    coarse=logic.coarse, aid=logic.aid_fired, lock=logic.lock)
