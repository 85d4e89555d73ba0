from dataclasses import asdict, dataclass

import numpy as np
from scipy.optimize import brentq
from scipy.special import lambertw

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
SATURATION = 0.95
LEAKAGE_VDG = tuple(round(0.05 * k, 2) for k in range(15))     # V, nodes of the drain leakage table


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


@dataclass(frozen=True)
class Body:
    """Threshold shift from the body, with a body coefficient that falls with gate-to-body voltage.

    gmb/gm is `coefficient + slope * (vbs - gate)` at low current, where `gate`
    follows vgs in weak inversion and stops at `knee` once the channel inverts."""
    coefficient: float
    slope: float
    knee: float
    width: float

    def gate(self, vgs):
        return vgs - self.width * np.logaddexp(0.0, (vgs - self.knee) / self.width)

    def shift(self, vgs, vbs):
        return vbs * (self.coefficient + self.slope * (vbs / 2 - self.gate(vgs)))

    def shift_vgs(self, vgs, vbs):
        return -vbs * self.slope / (1 + np.exp((vgs - self.knee) / self.width))

    def shift_vbs(self, vgs, vbs):
        return self.coefficient + self.slope * (vbs - self.gate(vgs))


@dataclass(frozen=True)
class Subthreshold:
    """Eq. 2 of the regulated-cascode paper with the body term."""
    i0: float          # A per square at vgs = vth
    n: float
    dibl: float
    vth: float
    body: Body
    squares: float     # W/L

    def current(self, vgs, vds, vbs, ut):
        vgs, vds, vbs = map(np.asarray, (vgs, vds, vbs))
        drive = (vgs - self.vth + self.body.shift(vgs, vbs) + self.dibl * vds) / (self.n * ut)
        return self.i0 * self.squares * np.exp(drive) * triode(vds, ut)

    def gain(self, vds, ut):
        return intrinsic_gain(vds, self.n, self.dibl, ut)


@dataclass(frozen=True)
class AllRegion:
    """Charge-based EKV interpolation with the DIBL and body terms of the eq. 2 fit.

    leakage holds the drain conductance in S that does not come from the channel current, at the
    Vdg of LEAKAGE_VDG; it is held at the end values outside them."""
    specific_current: float
    vth: float
    n: float
    dibl: float
    body: Body
    leakage: tuple = ()

    def drives(self, vgs, vds, vbs, ut):
        vgs, vds, vbs = map(np.asarray, (vgs, vds, vbs))
        forward = (vgs - self.vth + self.body.shift(vgs, vbs) + self.dibl * vds) / (self.n * ut)
        return forward, forward - vds / ut

    def current(self, vgs, vds, vbs, ut):
        forward, reverse = self.drives(vgs, vds, vbs, ut)
        return self.specific_current * (charge_current(charge(forward)) - charge_current(charge(reverse)))

    def inversion(self, vgs, vds, vbs, ut):
        forward, _ = self.drives(vgs, vds, vbs, ut)
        return charge_current(charge(forward))

    def small_signal(self, vgs, vds, vbs, ut):
        """gm/ID, gmb/ID and gds/ID in 1/V."""
        forward, reverse = self.drives(vgs, vds, vbs, ut)
        qf, qr = charge(forward), charge(reverse)
        current = charge_current(qf) - charge_current(qr)
        nut = self.n * ut
        gm = (qf - qr) * (1 + self.body.shift_vgs(vgs, vbs)) / nut
        gmb = (qf - qr) * self.body.shift_vbs(vgs, vbs) / nut
        gds = self.specific_current * ((qf - qr) * self.dibl / nut + qr / ut) + self.drain_leakage(vgs, vds)
        return gm / current, gmb / current, gds / (self.specific_current * current)

    def drain_leakage(self, vgs, vds):
        """Drain conductance in S beside the channel's, a function of Vdg alone."""
        if not self.leakage:
            return np.zeros(np.broadcast(vgs, vds).shape)
        return log_interpolate(LEAKAGE_VDG, self.leakage, np.asarray(vds) - np.asarray(vgs))

    def gate_voltage(self, ic, vds, vbs, ut, low=-1.0, high=2.0):
        """vgs at which the forward inversion coefficient is ic."""
        target = np.log(ic)
        return brentq(lambda vgs: np.log(self.inversion(vgs, vds, vbs, ut)) - target, low, high,
                      xtol=1e-9)


def log_interpolate(nodes, values, at):
    """Interpolation in log(value) between nodes, linear next to a zero, held past the ends."""
    values = np.asarray(values, dtype=float)
    at = np.clip(np.asarray(at, dtype=float), nodes[0], nodes[-1])
    upper = np.clip(np.searchsorted(nodes, at), 1, len(nodes) - 1)
    low, high = values[upper - 1], values[upper]
    fraction = (at - np.asarray(nodes)[upper - 1]) / (np.asarray(nodes)[upper] - np.asarray(nodes)[upper - 1])
    positive = (low > 0) & (high > 0)
    ratio = np.where(positive, high / np.where(positive, low, 1.0), 1.0)
    return np.where(positive, low * ratio ** fraction, low + (high - low) * fraction)


def charge(drive):
    """Normalised mobile charge q from (VP - V)/UT = 2q + ln q."""
    drive = np.asarray(drive, dtype=float)
    return np.real(lambertw(2 * np.exp(np.minimum(drive, 600.0)))) / 2


def charge_current(q):
    return q * q + q


def triode(vds, ut):
    return -np.expm1(-np.asarray(vds) / ut)


def intrinsic_gain(vds, n, dibl, ut):
    """Eq. 9: gm/gds of a weak-inversion device."""
    tail = np.exp(-np.asarray(vds) / ut)
    alpha = dibl / n
    return (1 - tail) / (n * (alpha + (1 - alpha) * tail))


def saturation_voltage(ic, ut, n=1.0, dibl=0.0):
    """Vds at which the current reaches 95% of its saturated value at Vds = 0 (eq. 3 and 4).

    ic is the forward inversion coefficient at Vds = 0. Without DIBL this is
    2 UT (qf - qr) + UT ln(qf / qr) with qr^2 + qr = 0.05 ic, UT ln 20 in weak
    inversion. DIBL lowers the threshold as Vds rises, so the current reaches
    95% sooner, as eq. 2 and 4 give with lambda_D."""
    ic = np.asarray(ic, dtype=float)
    forward = (np.sqrt(1 + 4 * ic) - 1) / 2
    reverse = (np.sqrt(1 + 4 * (1 - SATURATION) * ic) - 1) / 2
    plain = ut * (2 * (forward - reverse) + np.log(forward / reverse))
    if dibl == 0:
        return plain

    def shortfall(vds, drive, target):
        return charge_current(charge(drive + dibl * vds / (n * ut))) \
            - charge_current(charge(drive + dibl * vds / (n * ut) - vds / ut)) - target

    result = []
    for level, upper in zip(np.atleast_1d(ic), np.atleast_1d(plain)):
        q = (np.sqrt(1 + 4 * level) - 1) / 2
        drive = 2 * q + np.log(q)
        result.append(brentq(shortfall, 1e-9, upper, args=(drive, SATURATION * level), xtol=1e-12))
    return np.reshape(result, np.shape(ic)) if np.ndim(ic) else result[0]


def vdd_min(vth, underdrive, vdsat):
    """Eq. 14."""
    return vth - underdrive + 2 * vdsat


def cascode_margin_db(vds, n, dibl, ut):
    """Eq. 11 in dB: A0(Vds)^2 over A0(2 Vds); positive where the cascode wins."""
    return 20 * np.log10(intrinsic_gain(vds, n, dibl, ut) ** 2 / intrinsic_gain(2 * vds, n, dibl, ut))


def crossover(n, dibl, ut, high=1.0, steps=2000):
    """Least Vds at which the cascode beats one device at equal headroom (eq. 12), or None."""
    if dibl <= 0:
        return None
    grid = np.linspace(high / steps, high, steps)
    margin = cascode_margin_db(grid, n, dibl, ut)
    above = np.nonzero(margin > 0)[0]
    if len(above) == 0:
        return None
    first = above[0]
    if first == 0:
        return float(grid[0])
    return brentq(lambda v: cascode_margin_db(v, n, dibl, ut), grid[first - 1], grid[first], xtol=1e-9)


def as_dict(model):
    return asdict(model)


def from_dict(kind, values):
    values = dict(values)
    values["body"] = Body(**values["body"])
    if "leakage" in values:
        values["leakage"] = tuple(values["leakage"])
    return {"subthreshold": Subthreshold, "all_region": AllRegion}[kind](**values)
