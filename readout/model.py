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
    previous_share: float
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

    def previous_row(self, current, kind="schematic", previous=None, previous_kind=None):
        """INT-referred part of the previous row that a reading still carries.

        dV_prev = p (dV(I_prev) - dV(I))

        p is the share of the previous row's INT fall, beyond the row's own, that reaches the reading. The other
        terms are fitted from rows that follow a row of their own current, so the term is zero in steady order
        (previous=None). It is fitted from a 5 nA row read after a 50 nA row and after a 5 nA row.
        """
        current = np.asarray(current, dtype=float)
        if previous is None:
            return np.zeros_like(current)
        if previous_kind not in PIXEL_KINDS:
            raise ValueError(f"a previous row needs a pixel kind out of {list(PIXEL_KINDS)}")
        return self.previous_share * (self.int_step(previous, previous_kind) - self.int_step(current, kind))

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

    def reading(self, current, kind="schematic", previous=None, previous_kind=None):
        """Sampler voltage for a detector current, read after a row at the previous current.

        V(I) = V_dark - G(dV + lag + dV_prev)

        V_dark holds the clamp release's injection on CL as the chain carries it to the output. Without a
        previous row the reading is the steady one, after a row of its own current and kind.
        """
        step = self.int_step(current, kind) + self.lag(current)
        return self.dark_level - self.transfer(step + self.previous_row(current, kind, previous, previous_kind))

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
            ("previous_row_share", self.previous_share),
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
                   self.capacitance_coefficient, self.follower_lag, self.dark_level, self.clamp_step,
                   self.previous_share, *self.chain, *self.row_charge.values()]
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


def fit_previous_row(model, current, kind, previous_rows, readings):
    """The previous-row share p from one row read twice, first after a dim row and then after a bright one.

    V_2 - V_1 = G(x + p a_1) - G(x + p a_2), with x = dV(I) + lag(I) and a_k = dV(I_prev,k) - dV(I)

    The row's own terms cancel, so only the difference of the two readings is fitted.
    """
    readings = _vector(readings, "readings", 2)
    if len(previous_rows) != 2:
        raise ValueError("the previous-row fit needs the two rows read before the two readings")
    (dim, dim_kind), (bright, bright_kind) = previous_rows
    if not dim < bright:
        raise ValueError("the second reading must follow the brighter row")

    def residuals(parameters):
        trial = dataclasses.replace(model, previous_share=parameters[0])
        difference = trial.reading(current, kind, bright, bright_kind) - trial.reading(current, kind, dim, dim_kind)
        return [float(difference) - (readings[1] - readings[0])]

    found = optimize.least_squares(residuals, [0.0], x_scale=[1e-3])
    if not found.success:
        raise ValueError(f"the previous-row fit did not converge: {found.message}")
    return float(found.x[0])


def _kinds(kinds, count):
    kinds = [kinds] * count if isinstance(kinds, str) else list(kinds)
    if len(kinds) != count or not set(kinds) <= set(PIXEL_KINDS):
        raise ValueError(f"each reading needs a pixel kind out of {list(PIXEL_KINDS)}")
    return kinds


def readings_in_order(model, currents, kinds, lead_in):
    """The model's readings of rows read one after another, the first after the lead-in row (current, kind).

    Without a lead-in row each reading is the steady one, as if it followed a row of its own current and kind.
    """
    currents = _vector(currents, "currents")
    kinds = _kinds(kinds, len(currents))
    if lead_in is None:
        return np.array([float(model.reading(current, kind)) for current, kind in zip(currents, kinds)])
    previous = [tuple(lead_in)] + list(zip(currents[:-1], kinds[:-1]))
    return np.array([float(model.reading(current, kind, *before))
                     for current, kind, before in zip(currents, kinds, previous)])


def agreement(model, currents, kinds, readings, lead_in):
    """(error_pct, full_scale_v, differences): the largest difference between model and transistors.

    The rows are read in the order given, the first after lead_in (current, kind), and the model takes each
    reading's previous row into account (none without a lead-in row). The share is of the transistors' own full
    scale, the fitted change of their readings from 0 to 50 nA.
    """
    currents = _vector(currents, "currents")
    readings = _vector(readings, "readings", len(currents))
    kinds = _kinds(kinds, len(currents))
    full_scale, _ = linearity_fit(currents, readings)
    if full_scale <= 0:
        raise ValueError("the transistors' readings do not fall with current")
    differences = readings_in_order(model, currents, kinds, lead_in) - readings
    return float(100 * np.max(np.abs(differences)) / full_scale), float(full_scale), differences


def alternating(currents):
    """The currents in alternating low and high order, as the frame reads them: lowest, highest, next lowest."""
    ordered = np.sort(_vector(currents, "currents"))
    low, high = ordered[: (len(ordered) + 1) // 2], ordered[(len(ordered) + 1) // 2:][::-1]
    return np.array([value for pair in zip(low, high) for value in pair] + list(low[len(high):]))


def linearity(model, currents, kinds="drawn", order="steady"):
    """(readings, full_scale_v, inl_pct, residuals_pct) of the model over a list of currents.

    In steady order each row follows a row of its own current and kind. In cyclic order the rows are read as
    given, frame after frame, so the first follows the last.
    """
    currents = _vector(currents, "currents")
    kinds = _kinds(kinds, len(currents))
    if order == "steady":
        readings = readings_in_order(model, currents, kinds, None)
    elif order == "cyclic":
        readings = readings_in_order(model, currents, kinds, (currents[-1], kinds[-1]))
    else:
        raise ValueError(f"no order {order!r}; steady or cyclic")
    full_scale, inl = linearity_fit(currents, readings)
    slope, intercept = np.polyfit(currents, readings, 1)
    residuals = 100 * (readings - (slope * currents + intercept)) / full_scale
    return readings, full_scale, inl, residuals
