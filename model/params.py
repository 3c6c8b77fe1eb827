"""Parameters of the behavioural loop, fitted per corner."""

import json
import math
from dataclasses import asdict, dataclass, fields

FTRIM_BITS = 7
KVCO_CODES = 8
FINE_CODES = 4    # fine0 + 2 fine1; the controller uses 0 to 2


@dataclass
class Params:
    vdd: float
    fref: float
    temp: float

    # ring: period(code, k, v, T) = a0 + sum a[b] bit_b + d[k][0] x + d[k][1] x^2 + d[k][2] x^3
    # osc_d holds 8 rows a temperature, one for each KVCO code; osc_kvco_fitted lists the codes
    # measured at each temperature, and the others are filled from them (tintrim.fit.fill_codes)
    osc_temps: tuple
    osc_a0: tuple
    osc_a: tuple
    osc_d: tuple
    osc_kvco_fitted: tuple
    osc_vdd_sens: float
    osc_fit_err_pct: float

    # detector and pump
    i_up: float
    i_dn: float
    reset_s: float
    delay_ref_s: float
    delay_div_s: float

    # filter and hold
    r: float
    c1: float
    c2: float
    c_var: float
    hold_r: float

    div_latency_s: float

    vwin_offset_v: float = 0.0
    vwin_hyst_v: float = 5e-3
    vwin_delay_s: float = 41e-9      # the window comparators' bench: 40.1 ns at most for 10 mV
    gate_delay_cycles: float = 2.0

    # period added by one fine unit cell at each of osc_temps; None gives a third of the FTRIM LSB
    osc_fine: tuple = None

    def __post_init__(self):
        try:
            self.osc_temps = tuple(float(t) for t in self.osc_temps)
            self.osc_a0 = tuple(float(a) for a in self.osc_a0)
            self.osc_a = tuple(tuple(float(a) for a in row) for row in self.osc_a)
            self.osc_d = tuple(tuple(tuple(float(d) for d in row) for row in table) for table in self.osc_d)
            self.osc_kvco_fitted = tuple(tuple(int(k) for k in codes) for codes in self.osc_kvco_fitted)
            if self.osc_fine is None:
                self.osc_fine = tuple(row[0] / 3 for row in self.osc_a)
            self.osc_fine = tuple(float(unit) for unit in self.osc_fine)
        except (TypeError, ValueError) as error:
            raise ValueError("oscillator coefficients are not nested as osc_temps needs: %s" % error) from None
        self.check()

    def check(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if field.name.startswith("osc_") and isinstance(value, tuple):
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError("parameter %s is not a finite number: %r" % (field.name, value))
        count = len(self.osc_temps)
        if not 1 <= count <= 3:
            raise ValueError("osc_temps holds %d temperatures, 1 to 3 expected" % count)
        if any(b <= a for a, b in zip(self.osc_temps, self.osc_temps[1:])):
            raise ValueError("osc_temps not ascending: %s" % (self.osc_temps,))
        if (len(self.osc_a0) != count or len(self.osc_a) != count or len(self.osc_d) != count
                or len(self.osc_kvco_fitted) != count or len(self.osc_fine) != count):
            raise ValueError("oscillator coefficients do not match osc_temps")
        if any(len(row) != FTRIM_BITS for row in self.osc_a):
            raise ValueError("osc_a rows need 7 values")
        if any(len(table) != KVCO_CODES or any(len(row) != 3 for row in table) for table in self.osc_d):
            raise ValueError("osc_d needs 8 rows of 3 values at each temperature, one row a KVCO code")
        for codes in self.osc_kvco_fitted:
            if not codes or any(not 0 <= k < KVCO_CODES for k in codes) or list(codes) != sorted(set(codes)):
                raise ValueError("osc_kvco_fitted must list ascending KVCO codes: %s" % (codes,))
        values = list(self.osc_temps) + list(self.osc_a0) + list(self.osc_fine)
        values += [a for row in self.osc_a for a in row]
        values += [d for table in self.osc_d for row in table for d in row]
        if not all(math.isfinite(v) for v in values):
            raise ValueError("oscillator coefficients are not all finite")
        positive = ("vdd", "fref", "i_up", "i_dn", "reset_s", "r", "c1", "c2", "hold_r", "vwin_delay_s")
        for name in positive:
            if getattr(self, name) <= 0:
                raise ValueError("parameter %s must be positive" % name)
        if min(self.osc_a0) <= 0:
            raise ValueError("osc_a0 must be positive")
        if min(self.osc_fine) <= 0:
            raise ValueError("osc_fine must be positive: a higher fine code is slower")

    # coefficients at one temperature, held flat outside osc_temps
    def coefficients(self, temp):
        temps = self.osc_temps
        if temp <= temps[0] or len(temps) == 1:
            index, weight = 0, 0.0
        elif temp >= temps[-1]:
            index, weight = len(temps) - 2, 1.0
        else:
            index = max(i for i in range(len(temps) - 1) if temps[i] <= temp)
            weight = (temp - temps[index]) / (temps[index + 1] - temps[index])

        def blend(rows):
            low = rows[index]
            high = rows[min(index + 1, len(rows) - 1)]
            if isinstance(low, tuple):
                return tuple(blend_pair(a, b) for a, b in zip(low, high))
            return (1 - weight) * low + weight * high

        def blend_pair(low, high):
            if isinstance(low, tuple):
                return tuple(blend_pair(a, b) for a, b in zip(low, high))
            return (1 - weight) * low + weight * high

        return blend(self.osc_a0), blend(self.osc_a), blend(self.osc_d)

    def fine_unit(self, temp=None):
        """Period of one fine unit cell at temp, blended as the other coefficients."""
        temp = self.temp if temp is None else temp
        temps = self.osc_temps
        if temp <= temps[0] or len(temps) == 1:
            return self.osc_fine[0]
        if temp >= temps[-1]:
            return self.osc_fine[-1]
        index = max(i for i in range(len(temps) - 1) if temps[i] <= temp)
        weight = (temp - temps[index]) / (temps[index + 1] - temps[index])
        return (1 - weight) * self.osc_fine[index] + weight * self.osc_fine[index + 1]

    def tuning_top(self, kvco, temp=None):
        """x = vctrl - vdd/2 where the code's fitted cubic first stops raising the frequency
        (vdd/2 if never)."""
        _, _, d = self.coefficients(self.temp if temp is None else temp)
        return top_of(d[_code(kvco)], self.vdd)

    def slope(self, kvco, vctrl, temp=None):
        """dP/dvctrl of the code's cubic in s/V, zero above tuning_top."""
        _, _, d = self.coefficients(self.temp if temp is None else temp)
        d1, d2, d3 = d[_code(kvco)]
        x = max(vctrl - self.vdd / 2, -self.vdd / 2)
        if x > top_of((d1, d2, d3), self.vdd):
            return 0.0
        return d1 + 2 * d2 * x + 3 * d3 * x * x

    def period(self, code, kvco, vctrl, temp=None, vdd=None, fine=0):
        """Ring period in seconds, held flat above tuning_top as vco.va holds it; vdd is the
        supply the ring sees, fine the fine code fine0 + 2 fine1."""
        if int(fine) != fine or not 0 <= fine < FINE_CODES:
            raise ValueError("fine code %r is not 0 to 3" % (fine,))
        a0, a, d = self.coefficients(self.temp if temp is None else temp)
        d1, d2, d3 = d[_code(kvco)]
        x = min(max(vctrl - self.vdd / 2, -self.vdd / 2), top_of((d1, d2, d3), self.vdd))
        period = a0 + sum(a[b] for b in range(FTRIM_BITS) if (int(code) >> b) & 1)
        period += d1 * x + d2 * x**2 + d3 * x**3 + int(fine) * self.fine_unit(temp)
        if vdd is not None:
            period /= 1 + self.osc_vdd_sens * (vdd - self.vdd)
        return period

    def frequency(self, code, kvco, vctrl, temp=None, vdd=None, fine=0):
        return 1.0 / self.period(code, kvco, vctrl, temp, vdd, fine)

    def position_period(self, position, kvco, vctrl, temp=None, vdd=None):
        """Period at position 3 FTRIM + fine, fine 0 to 2."""
        return self.period(int(position) // 3, kvco, vctrl, temp, vdd, int(position) % 3)

    def to_json(self):
        return json.dumps(asdict(self), indent=1)

    @classmethod
    def from_json(cls, text):
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise ValueError("params are not JSON: %s" % error) from None
        if not isinstance(data, dict):
            raise ValueError("params JSON is not an object")
        names = {field.name for field in fields(cls)}
        unknown = set(data) - names
        if unknown:
            raise ValueError("unknown parameters: %s" % ", ".join(sorted(unknown)))
        # parameter files from before the fine bank give the fine unit as a third of the LSB
        missing = names - set(data) - {"osc_fine"}
        if missing:
            raise ValueError("missing parameters: %s" % ", ".join(sorted(missing)))
        try:
            return cls(**data)
        except TypeError as error:
            raise ValueError("bad params: %s" % error) from None

    @classmethod
    def typical(cls, vdd=0.7, temp=25.0):
        """Plausible typical figures for tests; the benches fit their own."""
        temps = (-40.0, 25.0, 105.0)

        # 5 ps a code step puts code 25 at 6 GHz with 3 % steps there; 17 % drift over temperature
        def scaled(t):
            return 1 + 0.00117 * (t - 25.0)

        unit = 5e-12
        a0 = tuple(41.667e-12 * scaled(t) for t in temps)
        a = tuple(tuple(unit * 2**b * scaled(t) for b in range(FTRIM_BITS)) for t in temps)

        # (3 + 1) d1 = -27.8 ps/V gives 1 GHz/V at 6 GHz and KVCO 1; every code scales as its
        # segment count 3 + k
        d = tuple(tuple(tuple((3 + k) * c for c in (-6.94e-12, 1e-12, 10e-12)) for k in range(KVCO_CODES))
                  for _ in temps)
        return cls(vdd=vdd, fref=250e6, temp=temp,
                   osc_temps=temps, osc_a0=a0, osc_a=a, osc_d=d,
                   osc_kvco_fitted=tuple(tuple(range(KVCO_CODES)) for _ in temps),
                   osc_vdd_sens=0.5, osc_fit_err_pct=0.0,
                   i_up=45e-6, i_dn=45e-6, reset_s=40e-12, delay_ref_s=30e-12, delay_div_s=30e-12,
                   r=22e3, c1=5.2e-12, c2=133e-15, c_var=20e-15, hold_r=2e3,
                   div_latency_s=60e-12)


def _code(kvco):
    code = int(kvco)
    if code != kvco or not 0 <= code < KVCO_CODES:
        raise ValueError("KVCO code %r is not 0 to 7" % (kvco,))
    return code


def top_of(cubic, vdd):
    """First zero of d1 + 2 d2 x + 3 d3 x^2 above x = 0 when the period falls there, else vdd/2."""
    d1, d2, d3 = cubic
    disc = d2 * d2 - 3 * d1 * d3
    if d1 < 0 and disc >= 0 and d2 + math.sqrt(disc) > 0:
        return min(vdd / 2, -d1 / (d2 + math.sqrt(disc)))
    return vdd / 2
