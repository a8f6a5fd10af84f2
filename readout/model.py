"""Behavioural model of the column readout, fitted from block runs at one corner."""

import dataclasses
import math

import numpy as np
from scipy import optimize

from .linearity import fit as linearity_fit
from .noise import ELECTRON

WINDOW = 2e-6
FULL_SCALE_CURRENT = 50e-9
MIRROR_REFERENCE = 50e-9
PIXEL_KINDS = ("schematic", "drawn")


@dataclasses.dataclass
class Model:
    """The fitted terms, in A, C, F, s and V, with k per volt and the noise floor at 5 nA in electrons rms."""

    mirror_gain: float
    mirror_slope: float
    shunt_current: float
    capacitance: float
    capacitance_coefficient: float
    row_charge: dict
    follower_lag: float
    dark_level: float
    chain: tuple
    clamp_step: float
    noise_electrons: float = math.nan

    def gain(self, current):
        """Gain from the detector current to the column, and its dependence on current.

        M(I) = M0 (1 + a ln(I / 50 nA)) (1 - I_shunt / I)

        M0 and a belong to the mirror itself. I_shunt is the current that DET's offset from VCOM drives through
        the detector's 20 MOhm, which never reaches MP1 and so weighs most at low current.
        """
        current = np.asarray(current, dtype=float)
        own = self.mirror_gain * (1 + self.mirror_slope * np.log(current / MIRROR_REFERENCE))
        return own * (1 - self.shunt_current / current)

    def column_charge(self, current):
        """Charge that the selected pixel's mirror takes from INT over the window.

        Q(I) = M(I) I T
        """
        current = np.asarray(current, dtype=float)
        return self.gain(current) * current * WINDOW

    def int_step(self, current, kind="schematic"):
        """Fall of INT from the clamp release to the sample.

        Q(I) + Q_row = C0 (dV + k dV^2 / 2), so dV = 2 q / (1 + sqrt(1 + 2 k q)) with q = (Q(I) + Q_row) / C0

        C0 is the integration capacitance at the reset level and k its relative change per volt of fall. Q_row is
        the charge that the row and isolation switches put on INT as they open, which differs between a drawn
        pixel and a schematic one by the drawn row line's coupling.
        """
        charge = (self.column_charge(current) + self.row_charge[kind]) / self.capacitance
        return 2 * charge / (1 + np.sqrt(1 + 2 * self.capacitance_coefficient * charge))

    def lag(self, current):
        """INT-referred lag of the first follower at the clamp release.

        INT already falls at M(I) I / C0 when the clamp opens, and the follower trails it by tau, so the CDS
        reference sits that much above the static level and the reading gains tau M(I) I / C0.
        """
        current = np.asarray(current, dtype=float)
        return self.follower_lag * self.gain(current) * current / self.capacitance

    def transfer(self, step):
        """Chain transfer from INT to the sampler, with its curvature.

        G(x) = g1 x + g2 x^2 + g3 x^3
        """
        step = np.asarray(step, dtype=float)
        return sum(coefficient * step ** (power + 1) for power, coefficient in enumerate(self.chain))

    def reading(self, current, kind="schematic"):
        """Sampler voltage for a detector current.

        V(I) = V_dark - G(dV + lag)

        V_dark holds the clamp release's injection on CL as the chain carries it to the output.
        """
        return self.dark_level - self.transfer(self.int_step(current, kind) + self.lag(current))

    def dynamic_range_db(self):
        """Full scale over the noise floor at 5 nA.

        DR = 20 log10(50 nA T / q / n_5nA)
        """
        if not (np.isfinite(self.noise_electrons) and self.noise_electrons > 0):
            raise ValueError("the model has no noise floor")
        return float(20 * np.log10(FULL_SCALE_CURRENT * WINDOW / ELECTRON / self.noise_electrons))

    def terms(self):
        """The fitted terms as (name, value) pairs in printable units."""
        pairs = [
            ("mirror_own_gain", self.mirror_gain),
            ("mirror_slope", self.mirror_slope),
            ("shunt_current_pa", self.shunt_current * 1e12),
            ("mirror_gain_5na", float(self.gain(5e-9))),
            ("mirror_gain_50na", float(self.gain(50e-9))),
            ("int_capacitance_pf", self.capacitance * 1e12),
            ("int_capacitance_per_v", self.capacitance_coefficient),
            ("row_charge_schematic_fc", self.row_charge["schematic"] * 1e15),
            ("row_charge_drawn_fc", self.row_charge["drawn"] * 1e15),
            ("follower_lag_ns", self.follower_lag * 1e9),
            ("dark_level_v", self.dark_level),
            ("clamp_step_mv", self.clamp_step * 1e3),
        ]
        pairs += [(f"chain_g{power + 1}", value) for power, value in enumerate(self.chain)]
        if np.isfinite(self.noise_electrons):
            pairs.append(("noise_floor_electrons", self.noise_electrons))
        return pairs

    def to_dict(self):
        return dataclasses.asdict(self)

    @classmethod
    def from_dict(cls, values):
        values = dict(values)
        values["chain"] = tuple(values["chain"])
        model = cls(**values)
        model.check()
        return model

    def check(self):
        numbers = [self.mirror_gain, self.mirror_slope, self.shunt_current, self.capacitance,
                   self.capacitance_coefficient, self.follower_lag, self.dark_level, self.clamp_step, *self.chain,
                   *self.row_charge.values()]
        if sorted(self.row_charge) != sorted(PIXEL_KINDS):
            raise ValueError(f"row charges for {sorted(self.row_charge)}, not {list(PIXEL_KINDS)}")
        if not all(np.isfinite(numbers)):
            raise ValueError("a model term is not a finite number")
        if self.mirror_gain <= 0 or self.capacitance <= 0 or self.chain[0] <= 0:
            raise ValueError("the mirror gain, the capacitance and the chain gain must be positive")


def _vector(values, name, count=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise ValueError(f"{name} must be a list of finite numbers")
    if count is not None and len(values) != count:
        raise ValueError(f"{name} holds {len(values)} values, not {count}")
    return values


def fit_mirror(currents, charges):
    """(M0, a, I_shunt) from the charge that the metered pixel took over the window at each current.

    M_k = Q_k / (I_k T), fitted by least squares to M(I).
    """
    currents = _vector(currents, "currents")
    charges = _vector(charges, "charges", len(currents))
    if len(currents) < 4 or np.any(currents <= 0) or len(set(currents.tolist())) < len(currents):
        raise ValueError("the mirror fit needs four or more distinct positive currents")
    gains = charges / (currents * WINDOW)
    if np.any(gains <= 0):
        raise ValueError("a pixel gave no charge to the column")
    logs = np.log(currents / MIRROR_REFERENCE)

    def residuals(parameters):
        gain, slope, shunt = parameters
        return gain * (1 + slope * logs) * (1 - shunt * 1e-9 / currents) - gains

    found = optimize.least_squares(residuals, [float(np.median(gains)), 0.0, 0.0])
    if not found.success:
        raise ValueError(f"the mirror fit did not converge: {found.message}")
    gain, slope, shunt = found.x
    return float(gain), float(slope), float(shunt * 1e-9)


def _held_charge(capacitance, coefficient, int_steps):
    return capacitance * (int_steps + coefficient * int_steps ** 2 / 2)


def fit_integration(charges, int_steps):
    """(C0, k, Q_row) from the metered pixel's charge and INT's fall at each current.

    Q_k + Q_row = C0 (dV_k + k dV_k^2 / 2), a quadratic in dV_k.
    """
    charges = _vector(charges, "charges")
    int_steps = _vector(int_steps, "INT steps", len(charges))
    if len(charges) < 4:
        raise ValueError("the integration fit needs four or more rows")
    square, capacitance, offset = np.polyfit(int_steps, charges, 2)
    if capacitance <= 0:
        raise ValueError("INT does not fall with the charge taken from it")
    return float(capacitance), float(2 * square / capacitance), float(-offset)


def row_charge(capacitance, coefficient, charges, int_steps):
    """Q_row of another pixel read at the same currents, the mean of C0 (dV_k + k dV_k^2 / 2) - Q_k."""
    charges = _vector(charges, "charges")
    int_steps = _vector(int_steps, "INT steps", len(charges))
    return float(np.mean(_held_charge(capacitance, coefficient, int_steps) - charges))


def fit_chain(int_steps, holds, degree=3):
    """(V_dark, (g1, g2, g3)) from the chain run's INT steps and sampler readings.

    V_k = V_dark - G(dV_k), least squares.
    """
    int_steps = _vector(int_steps, "INT steps")
    holds = _vector(holds, "readings", len(int_steps))
    if len(int_steps) < degree + 2:
        raise ValueError(f"the chain fit needs {degree + 2} or more levels")
    if np.ptp(int_steps) < 0.1:
        raise ValueError("the chain run's INT steps span less than 0.1 V")
    coefficients = np.polyfit(int_steps, holds, degree)[::-1]
    chain = tuple(float(-value) for value in coefficients[1:])
    if chain[0] <= 0:
        raise ValueError("the chain's output does not fall as INT falls")
    return float(coefficients[0]), chain


def fit_lag(model, currents, int_steps, holds):
    """The first follower's lag tau, so that V_dark - G(dV_k + tau M(I_k) I_k / C0) meets each one-pixel reading.

    dV_k is INT's measured fall in that row, so the fit sees only what the chain run cannot: the follower trailing
    a moving INT at the clamp release.
    """
    currents = _vector(currents, "currents")
    int_steps = _vector(int_steps, "INT steps", len(currents))
    holds = _vector(holds, "readings", len(currents))
    slopes = model.gain(currents) * currents / model.capacitance

    def residuals(parameters):
        return model.dark_level - model.transfer(int_steps + parameters[0] * slopes) - holds

    found = optimize.least_squares(residuals, [0.0], x_scale=[1e-8])
    if not found.success:
        raise ValueError(f"the lag fit did not converge: {found.message}")
    return float(found.x[0])


def agreement(model, currents, kinds, readings):
    """(error_pct, full_scale_v, differences): the largest difference between model and transistors.

    The share is of the transistors' own full scale, the fitted change of their readings from 0 to 50 nA.
    """
    currents = _vector(currents, "currents")
    readings = _vector(readings, "readings", len(currents))
    if len(kinds) != len(currents) or not set(kinds) <= set(PIXEL_KINDS):
        raise ValueError(f"each reading needs a pixel kind out of {list(PIXEL_KINDS)}")
    full_scale, _ = linearity_fit(currents, readings)
    if full_scale <= 0:
        raise ValueError("the transistors' readings do not fall with current")
    predicted = np.array([model.reading(current, kind) for current, kind in zip(currents, kinds)])
    differences = predicted - readings
    return float(100 * np.max(np.abs(differences)) / full_scale), float(full_scale), differences


def linearity(model, currents, kind="drawn"):
    """(readings, full_scale_v, inl_pct, residuals_pct) of the model over a list of currents."""
    currents = _vector(currents, "currents")
    readings = model.reading(currents, kind)
    full_scale, inl = linearity_fit(currents, readings)
    slope, intercept = np.polyfit(currents, readings, 1)
    residuals = 100 * (readings - (slope * currents + intercept)) / full_scale
    return readings, full_scale, inl, residuals
