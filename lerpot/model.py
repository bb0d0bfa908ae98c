import json
import math
from dataclasses import dataclass

import numpy as np

from lerpot.trim import CODES, TrimError, trim

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
UNITS = {100e3: 1, 200e3: 2, 500e3: 5, 1e6: 10}     # units in the string at each gain
BITS = 5
SWITCHES = 5                                        # TGs in series in a unit at every code


class ModelError(RuntimeError):
    pass


@dataclass
class Parameters:
    corner: str
    vdd: float
    temp: float
    unit_ohms: list          # one unit at codes 0 to 31
    poly_ohms: float         # the unit's base bodies alone
    switch_ohms: float       # one TG of the unit
    unit_farads: float       # one unit to its bodies and gates, at code 16
    force_ohms: float
    sense_ohms: float
    a0: float
    gbw_hz: float
    p2_hz: float
    offset_v: float
    noise_freq_hz: list
    en_v: list
    in_a: list
    buffer_freq_hz: list
    buffer_en_v: list        # column buffer as a follower, input-referred
    cf_farads: float
    rs: float
    cdl: float
    rct: float


# PARAMETER FILE
def _number(table, key, where, positive=True):
    if not isinstance(table, dict) or key not in table:
        raise ModelError(f"{where}: no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}: {key} is not a number: {value!r}")
    if positive and value <= 0:
        raise ModelError(f"{where}: {key} must be above zero, not {value!r}")
    return float(value)


def _numbers(table, key, where, length=None, positive=True):
    if not isinstance(table, dict) or key not in table:
        raise ModelError(f"{where}: no {key}")
    values = table[key]
    if not isinstance(values, list) or not values:
        raise ModelError(f"{where}: {key} is not a list of numbers")
    if length is not None and len(values) != length:
        raise ModelError(f"{where}: {key} has {len(values)} values, not {length}")
    return [_number({key: value}, key, where, positive) for value in values]


def load(path):
    """Parameters of one corner, from the model bench's block runs."""
    try:
        with open(path) as file:
            data = json.load(file)
    except OSError as error:
        raise ModelError(f"cannot read the model's parameters: {error}") from None
    except ValueError as error:
        raise ModelError(f"{path} is not a parameter file: {error}") from None
    if not isinstance(data, dict):
        raise ModelError(f"{path} is not a parameter file")

    where = str(path)
    unit = data.get("unit")
    taps = data.get("taps")
    opamp = data.get("opamp")
    electrode = data.get("electrode")
    buffer = data.get("buffer")
    corner = data.get("corner")
    if not isinstance(corner, str) or not corner:
        raise ModelError(f"{where}: no corner")
    for name, table in (("unit", unit), ("taps", taps), ("opamp", opamp), ("buffer", buffer),
                        ("electrode", electrode)):
        if not isinstance(table, dict):
            raise ModelError(f"{where}: no {name} section")

    freq = _numbers(opamp, "noise_freq_hz", where + " opamp")
    buffer_freq = _numbers(buffer, "noise_freq_hz", where + " buffer")
    for name, values in (("opamp", freq), ("buffer", buffer_freq)):
        if any(high <= low for low, high in zip(values, values[1:])):
            raise ModelError(f"{where} {name}: noise_freq_hz does not rise")
    parameters = Parameters(
        corner=corner,
        vdd=_number(data, "vdd", where),
        temp=_number(data, "temp", where, positive=False),
        unit_ohms=_numbers(unit, "ohms", where + " unit", length=CODES),
        poly_ohms=_number(unit, "poly_ohms", where + " unit"),
        switch_ohms=_number(unit, "switch_ohms", where + " unit"),
        unit_farads=_number(unit, "farads", where + " unit"),
        force_ohms=_number(taps, "force_ohms", where + " taps"),
        sense_ohms=_number(taps, "sense_ohms", where + " taps"),
        a0=_number(opamp, "a0", where + " opamp"),
        gbw_hz=_number(opamp, "gbw_hz", where + " opamp"),
        p2_hz=_number(opamp, "p2_hz", where + " opamp"),
        offset_v=_number(opamp, "offset_v", where + " opamp", positive=False),
        noise_freq_hz=freq,
        en_v=_numbers(opamp, "en_v", where + " opamp", length=len(freq)),
        in_a=_numbers(opamp, "in_a", where + " opamp", length=len(freq), positive=False),
        buffer_freq_hz=buffer_freq,
        buffer_en_v=_numbers(buffer, "en_v", where + " buffer", length=len(buffer_freq)),
        cf_farads=_number(data, "cf_farads", where),
        rs=_number(electrode, "rs", where + " electrode"),
        cdl=_number(electrode, "cdl", where + " electrode"),
        rct=_number(electrode, "rct", where + " electrode"))
    parts = parameters.poly_ohms + SWITCHES * parameters.switch_ohms
    if abs(parts / parameters.unit_ohms[0] - 1) > 1e-6:
        raise ModelError(f"{where} unit: poly_ohms and five switch_ohms make {parts:.6g} ohm, "
                         f"not the {parameters.unit_ohms[0]:.6g} ohm read at code 0")
    if any(value < 0 for value in parameters.in_a):
        raise ModelError(f"{where} opamp: in_a is negative")
    return parameters


class Channel:
    """One channel at one corner: string, op-amp, Cf, Kelvin taps, the Randles electrode, and
    the column buffer's noise."""

    def __init__(self, parameters):
        self.p = parameters
        table = parameters.unit_ohms
        self.base = parameters.poly_ohms + SWITCHES * parameters.switch_ohms
        self.steps = [table[1 << bit] - table[0] for bit in range(BITS)]

    # STRING
    def unit_ohms(self, code):
        if not 0 <= code < CODES:
            raise ModelError(f"no trim code {code}")
        return self.base + sum(step for bit, step in enumerate(self.steps) if code >> bit & 1)

    def string_ohms(self, gain, code):
        if gain not in UNITS:
            raise ModelError(f"no gain of {gain:g} ohm")
        return UNITS[gain] * self.unit_ohms(code)

    def string_admittances(self, gain, code, s):
        """The string as a uniform RC line: the short-circuit admittance at either end, and the
        current that reaches one end per volt on the other."""
        ohms = self.string_ohms(gain, code)
        gamma = np.sqrt(np.asarray(s, dtype=complex) * ohms * UNITS[gain] * self.p.unit_farads)

        # Series forms near DC, where the closed forms lose their digits. The closed forms are
        # written with exp(-2 gamma), which cannot overflow.
        small = np.abs(gamma) < 1e-3
        safe = np.where(small, 1.0, gamma)
        decay = np.exp(-2 * safe)
        own = np.where(small, 1 + gamma ** 2 / 3, safe * (1 + decay) / (1 - decay))
        through = np.where(small, 1 - gamma ** 2 / 6, 2 * safe * np.exp(-safe) / (1 - decay))
        return own / ohms, through / ohms

    # LOOP
    def opamp_gain(self, s):
        pole1 = 2 * math.pi * self.p.gbw_hz / self.p.a0
        pole2 = 2 * math.pi * self.p.p2_hz
        return self.p.a0 / ((1 + s / pole1) * (1 + s / pole2))

    def electrode_admittance(self, s):
        p = self.p
        return 1 / (p.rs + p.rct / (1 + s * p.rct * p.cdl))

    def _response(self, gain, code, s):
        # The force TG drives the tap end of the string from O. The sense TG carries no
        # current, so OUT_CH is the tap voltage, here per volt on IN and negated.
        own, through = self.string_admittances(gain, code, s)
        force = 1 / self.p.force_ohms
        a = self.opamp_gain(s)
        tap = (a * force - through) / (force + own)
        load = self.electrode_admittance(s) + (1 + a) * s * self.p.cf_farads + own + through * tap
        return tap / load

    def response(self, gain, code, freq):
        return self._response(gain, code, 2j * math.pi * np.asarray(freq, dtype=float))

    def transimpedance(self, gain, code):
        return float(self._response(gain, code, 0.0).real)

    def bandwidth(self, gain, code):
        dc = self.transimpedance(gain, code)
        grid = np.logspace(0, 8, 801)
        below = np.nonzero(np.abs(self.response(gain, code, grid)) < dc / math.sqrt(2))[0]
        if not below.size:
            raise ModelError(f"no -3 dB point below 100 MHz at {gain:g} ohm")
        low, high = grid[below[0] - 1], grid[below[0]]
        for _ in range(60):
            middle = math.sqrt(low * high)
            if abs(self.response(gain, code, [middle])[0]) < dc / math.sqrt(2):
                high = middle
            else:
                low = middle
        return math.sqrt(low * high)

    # OFFSET
    def offset(self, gain, code=16):
        """OUT_CH - VREF with no input current. The electrode's DC path adds string/(rs + rct)."""
        string = self.string_ohms(gain, code) + self.p.force_ohms
        return self.p.offset_v * (1 + string / (self.p.rs + self.p.rct))

    # NOISE
    def _opamp_noise(self, freq):
        log_freq = np.log(np.asarray(freq, dtype=float))
        table = np.log(self.p.noise_freq_hz)
        en = np.exp(np.interp(log_freq, table, np.log(self.p.en_v)))
        current = np.interp(log_freq, table, self.p.in_a)
        return en, current

    def _buffer_noise(self, freq):
        log_freq = np.log(np.asarray(freq, dtype=float))
        table = np.log(self.p.buffer_freq_hz)
        return np.exp(np.interp(log_freq, table, np.log(self.p.buffer_en_v)))

    def noise_density(self, gain, code, freq):
        """Input-referred A/rtHz at OUT: string, electrode, the op-amp's voltage and current
        noise, and the column buffer's voltage noise through the transimpedance."""
        freq = np.asarray(freq, dtype=float)
        s = 2j * math.pi * freq
        four_kt = 4 * BOLTZMANN * (self.p.temp + KELVIN)
        string, _ = self.string_admittances(gain, code, s)
        electrode = self.electrode_admittance(s)
        across = electrode + string + s * self.p.cf_farads
        en, current = self._opamp_noise(freq)
        buffer = self._buffer_noise(freq) / np.abs(self.response(gain, code, freq))
        return np.sqrt(four_kt * string.real
                       + four_kt * electrode.real
                       + (en * np.abs(across)) ** 2
                       + current ** 2
                       + buffer ** 2)

    def noise_rms(self, gain, code, low=10.0, high=5e3):
        freq = np.logspace(math.log10(low), math.log10(high), 2001)
        power = self.noise_density(gain, code, freq) ** 2
        return float(math.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(freq))))

    # TRIM
    def trim(self, target=1e6):
        """The product's trim procedure, reading the model in place of the column."""
        def measure(code, current):
            return self.offset(target, code) - self.transimpedance(target, code) * current
        try:
            return trim(measure, target).code
        except TrimError as error:
            raise ModelError(f"the model cannot be trimmed: {error}") from None

    # WAVEFORMS
    def output(self, gain, code, current, rate, seed=None):
        """OUT_CH - VREF for a periodic record of input current sampled at rate. A seed adds
        the noise, the column buffer's included, as read at OUT."""
        current = np.asarray(current, dtype=float)
        count = current.size
        freq = np.fft.rfftfreq(count, 1 / rate)
        response = self.response(gain, code, freq)
        response[0] = self.transimpedance(gain, code)
        out = self.offset(gain, code) - np.fft.irfft(np.fft.rfft(current) * response, count)
        if seed is None:
            return out

        # Unit white noise has a one-sided density of 2/rate. The record's first bin holds
        # only its mean, which carries no noise here.
        white = np.random.default_rng(seed).standard_normal(count)
        density = np.zeros_like(freq)
        density[1:] = self.noise_density(gain, code, freq[1:])
        shaped = np.fft.rfft(white) * density * math.sqrt(rate / 2) * response
        return out - np.fft.irfft(shaped, count)
