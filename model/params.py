import dataclasses
import math

BANDS = 16
GAIN_CODES = 8
RATIOS = range(16, 25)


def gain(code):
    """Pump gain g for the 3-bit code k."""
    return 2.0 ** ((code - 3) / 4)


@dataclasses.dataclass
class Params:
    """One corner's blocks as the model sees them. Currents into vctrl are positive."""

    source: str
    fref: float
    vdd: float

    # loop filter
    r: float
    c1: float
    c2: float

    # pump current per unit of n at each k, and vctrl leakage against vctrl
    up: tuple
    dn: tuple
    leak_volts: tuple
    leak_amps: tuple

    # pfd
    pfd_reset: float
    slip_threshold: float

    # preset driver
    vpre: float
    vcal: float
    preset_current: float
    preset_tau: float

    # ring frequency per band against vctrl
    ring_volts: tuple
    ring_freq: tuple

    # divider: ring edge to pclk edge, pclk edge to div edge
    prescaler_delay: float
    divider_delay: float

    # measured current at each n from 16 to 24 over n times the current at n = 20, at k = 3
    ratio_scale: tuple = (1.0,) * 9

    # corrector
    duty_in: float = 0.5
    duty_step: float = 0.0045
    comparator_offset: float = 0.0

    def __post_init__(self):
        self.check()

    def check(self):
        scalars = {name: getattr(self, name) for name in
                   ("fref", "vdd", "r", "c1", "c2", "pfd_reset", "slip_threshold", "preset_current", "preset_tau")}
        for name, value in scalars.items():
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be a positive number, not {value!r}")
        for name in ("prescaler_delay", "divider_delay", "vpre", "vcal"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise ValueError(f"{name} must be a number of zero or more, not {value!r}")
        if not 0 < self.vpre < self.vcal < self.vdd:
            raise ValueError(f"vpre {self.vpre} and vcal {self.vcal} must lie in order inside the supply")
        if len(self.up) != GAIN_CODES or len(self.dn) != GAIN_CODES:
            raise ValueError(f"up and dn need {GAIN_CODES} currents, one a gain code")
        if min(self.up) < 0 or min(self.dn) < 0:
            raise ValueError("pump currents must not be negative")
        if len(self.leak_volts) != len(self.leak_amps) or len(self.leak_volts) < 1:
            raise ValueError("the leakage table needs as many currents as volts")
        if len(self.ring_freq) != BANDS:
            raise ValueError(f"the ring table needs {BANDS} bands")
        if len(self.ring_volts) < 3 or any(b <= a for a, b in zip(self.ring_volts, self.ring_volts[1:])):
            raise ValueError("the ring table needs three or more rising vctrl points")
        for band, row in enumerate(self.ring_freq):
            if len(row) != len(self.ring_volts) or not all(math.isfinite(f) and f >= 0 for f in row):
                raise ValueError(f"band {band} of the ring table is not {len(self.ring_volts)} frequencies")
        if len(self.ratio_scale) != len(RATIOS) or not all(0.5 < value < 2 for value in self.ratio_scale):
            raise ValueError(f"ratio_scale needs {len(RATIOS)} factors near 1, one for each n from 16 to 24")
        if not 0 < self.duty_in < 1:
            raise ValueError(f"input duty {self.duty_in} must lie between 0 and 1")

    @property
    def dv(self):
        return self.vcal - self.vpre

    def units(self, n):
        """n in units of the current at n = 20, as the pump's ratio DAC sets it."""
        return n * (self.ratio_scale[n - RATIOS[0]] if n in RATIOS else 1.0)

    def icp(self, n, code):
        """Mean of the up and down currents at ratio n and gain code k."""
        return self.units(n) * (self.up[code] + self.dn[code]) / 2


def nominal():
    """The plan's typical budgets, typed in (not measured). Divider delays and the preset time constant, which the
    plan does not give, are typical values for the blocks."""
    vpre = 0.30
    volts = tuple(round(0.10 + 0.05 * index, 3) for index in range(11))
    # bands from 8.2 GHz (band 0) to 3.3 GHz (band 15) at vpre in equal ratios, -4.1 GHz/V each
    ratio = (3.3 / 8.2) ** (1 / (BANDS - 1))
    ring = tuple(tuple(max(8.2e9 * ratio ** band - 4.1e9 * (v - vpre), 0.0) for v in volts) for band in range(BANDS))
    unit = 2e-6
    return Params(
        source="plan", fref=250e6, vdd=0.70,
        r=2.7e3, c1=70e-12, c2=1.6e-12,
        up=tuple(unit * gain(k) for k in range(GAIN_CODES)),
        dn=tuple(unit * gain(k) for k in range(GAIN_CODES)),
        leak_volts=(0.0, 0.7), leak_amps=(140e-9, 140e-9),
        pfd_reset=45e-12, slip_threshold=50e-12,
        vpre=vpre, vcal=vpre + 0.15, preset_current=170e-6, preset_tau=10e-9,
        ring_volts=volts, ring_freq=ring,
        prescaler_delay=30e-12, divider_delay=50e-12,
        duty_in=0.45, duty_step=0.0045, comparator_offset=0.0)
