"""Charge model of one column: the split array with its parasitics, the comparator's offset and noise."""

import json
import math
from functools import lru_cache
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from kedshift.quantizer import LSBM, SHIFTS, ideal_thresholds

FORMAT = "kedshift-column-parameters 2"

# The kit's MIM matching: sigma(C)/C = 2.8 % um / sqrt(area)
MIM_MATCHING_UM = 0.028

VREFP = 1.1
VREFN = 0.7

MSB_BITS = (2, 1, 0)
SHIFT_UNITS = 8
FLOATING = ("P", "N", "XP", "XN")

# The column rows place their inputs 0.5 LSBm from a threshold and remove no offset.
MARGIN = LSBM / 2
DECIDED = 7


class ParameterError(Exception):
    pass


@dataclass(frozen=True)
class Unit:
    """One MIM: capm (top) on a floating net, bottom plate on a driven one."""
    name: str
    top: str
    bottom: str
    width_um: float
    length_um: float
    farad: float

    @property
    def sigma(self):
        return MIM_MATCHING_UM / math.sqrt(self.width_um * self.length_um)


@dataclass(frozen=True)
class Systematic:
    """Threshold errors at x that the transistor benches measure and the charge model leaves out.

    sampling_levels and sampling_errors give e_s(x), the level-dependent sampling error.
    coarse_gain and coarse_settling give e_g(n) and e_t(n) for trial codes n = 1 to 7,
    and shift_levels_lsbm the shift level errors k = 1 to 8 against k/9 of the coarse step.
    Volts at x, except the shift levels.
    """
    sampling_levels: tuple = (0.0, 0.4)
    sampling_errors: tuple = (0.0, 0.0)
    coarse_gain: tuple = (0.0,) * DECIDED
    coarse_settling: tuple = (0.0,) * DECIDED
    shift_levels_lsbm: tuple = (0.0,) * 8

    def table(self):
        """Error of each decided threshold t(n, k), n = 1 to 7 (rows) and k = 0 to 8 (columns).

        A trial keeps its bit when x + e_s(x) > t_ideal + e_g + e_t - s_k LSBm,
        so the threshold moves by e_g(n) + e_t(n) - s_k LSBm - e_s(t).
        """
        ideal = ideal_thresholds()[:DECIDED]
        sampling = np.interp(ideal, self.sampling_levels, self.sampling_errors)
        coarse = (np.array(self.coarse_gain) + np.array(self.coarse_settling))[:, None]
        shift = LSBM * np.concatenate([[0.0], self.shift_levels_lsbm])[None, :]
        return coarse - shift - sampling

    def worst(self):
        return float(np.max(np.abs(self.table())))


def array_nets():
    nets = list(FLOATING) + ["BS", "BR"]
    nets += [f"D{side}{bit}" for side in "PN" for bit in MSB_BITS]
    nets += [f"T{side}{index}" for side in "PN" for index in range(SHIFT_UNITS)]
    nets += ["VREFP", "VREFN", "TERMP", "TERMN"]
    return nets


def ideal_units(unit_farad=34.46e-15):
    """Both halves with exact 4 x 4 um units, a bridge of one unit and no C_X."""
    units = []

    def add(name, top, bottom):
        units.append(Unit(name, top, bottom, 4.0, 4.0, unit_farad))

    for side, plate, sample in (("P", "P", "BS"), ("N", "N", "BR")):
        for index in range(16):
            add(f"C{side}{index}", plate, sample)
        for bit in MSB_BITS:
            for index in range(2 ** bit):
                add(f"M{side}{bit}{index}", plate, f"D{side}{bit}")
        add(f"TERM{side}", plate, f"TERM{side}")
        add(f"BRIDGE{side}", plate, f"X{side}")
        for index in range(SHIFT_UNITS):
            add(f"S{side}{index}", f"X{side}", f"T{side}{index}")
    return units


def stamp(matrix, index, first, second, farad):
    i, j = index[first], index[second]
    matrix[i, i] += farad
    matrix[j, j] += farad
    matrix[i, j] -= farad
    matrix[j, i] -= farad


@dataclass(frozen=True)
class Converter:
    """One column at one corner. Capacitances form a Maxwell matrix over nets."""
    nets: tuple
    parasitic: np.ndarray
    units: tuple
    offset_pn: float = 0.0
    sampled_noise: float = 0.0
    decision_noise: float = 0.0
    corner: str = "ideal"
    offset_sigma_pn: float = 0.0
    systematic: Systematic = Systematic()

    # construction
    @classmethod
    def ideal(cls):
        nets = tuple(array_nets())
        return cls(nets, np.zeros((len(nets), len(nets))), tuple(ideal_units()))

    @classmethod
    def from_params(cls, path):
        return cls.from_dict(read_params(path), str(path))

    @classmethod
    def from_dict(cls, params, source="parameters"):
        check_params(params, source)
        nets = tuple(params["nets"])
        units = tuple(Unit(**unit) for unit in params["units"])
        systematic = params["systematic"]
        return cls(nets, np.array(params["parasitic_farad"], dtype=float), units,
                   params["comparator"]["offset_pn_v"], params["noise"]["sampled_v"],
                   params["noise"]["decision_v"], params["corner"],
                   params["comparator"]["offset_sigma_pn_v"],
                   Systematic(**{name: tuple(systematic[name]) for name in SYSTEMATIC_LENGTHS}))

    def without_nonidealities(self):
        return replace(self, offset_pn=0.0, sampled_noise=0.0, decision_noise=0.0,
                       offset_sigma_pn=0.0, systematic=Systematic())

    # capacitance
    def index(self):
        return {net: position for position, net in enumerate(self.nets)}

    def nominal_farads(self):
        return np.array([unit.farad for unit in self.units])

    def mismatch_draw(self, rng):
        """Each unit's own value, C = C0 (1 + sigma z)."""
        sigma = np.array([unit.sigma for unit in self.units])
        return self.nominal_farads() * (1 + sigma * rng.standard_normal(len(self.units)))

    def maxwell(self, farads=None):
        farads = self.nominal_farads() if farads is None else farads
        matrix = self.parasitic.copy()
        index = self.index()
        for unit, farad in zip(self.units, farads):
            stamp(matrix, index, unit.top, unit.bottom, farad)
        return matrix

    # conversion
    def responses(self, farads=None):
        """d(P - N)/dx and d(P - N)/dV of every driven net, during conversion.

        P, N, XP and XN keep the charge of the sampling phase, and BS and BR
        are shorted (node B) and keep their summed charge. With V = E z + F x + G v
        and z = (P, N, XP, XN, u), where BS = u + x/2 and BR = u - x/2,
        charge conservation reads E' C (E z + F x + G v) = 0.
        """
        matrix = self.maxwell(farads)
        index = self.index()
        size = len(self.nets)

        def unit_vector(net):
            vector = np.zeros(size)
            vector[index[net]] = 1.0
            return vector

        columns = [unit_vector(net) for net in FLOATING]
        columns.append(unit_vector("BS") + unit_vector("BR"))
        embed = np.array(columns).T
        sample = (unit_vector("BS") - unit_vector("BR")) / 2
        driven = [net for net in self.nets if net not in FLOATING + ("BS", "BR")]
        drive = np.array([unit_vector(net) for net in driven]).T

        system = embed.T @ matrix @ embed
        sources = np.column_stack([sample, drive])
        solved = np.linalg.solve(system, -(embed.T @ matrix @ sources))
        difference = solved[0] - solved[1]
        return difference[0], dict(zip(driven, difference[1:]))

    def thresholds(self, farads=None):
        """t(n, k) at x for n = 1 to 8 (rows) and k = 0 to 8 (columns), in volts.

        A trial keeps its bit when g x + sum(w v) > offset, so
        t(n, k) = (offset - sum(w v)) / g.
        """
        gain, weights = self.responses(farads)
        driven = tuple(weights)
        moves = trial_matrix(driven) @ np.array([weights[net] for net in driven])
        return (self.offset_pn - moves.reshape(8, len(SHIFTS))) / gain

    def trial_move(self, weights, code, shift):
        """sum(w v): the step of P - N that a trial code and shift k make."""
        return sum(weights[net] * step for net, step in trial_steps(code, shift).items())

    def shift_errors(self, farads=None):
        """Shift level k = 1 to 8 against k/9 of the MSB 0 step, in its own LSBm, as the dac bench."""
        _, weights = self.responses(farads)
        coarse = -self.trial_move(weights, 1, 0)
        return np.array([(self.trial_move(weights, 0, k) - k * coarse / 9) / (coarse / 9) for k in range(1, 9)])

    def convert(self, x, k, rng=None, farads=None):
        """3-bit SAR codes of x (volts) with shift k. Noise needs rng: the sampled part once
        a conversion, the comparator's part at each decision."""
        x, k = np.broadcast_arrays(np.asarray(x, dtype=float), np.asarray(k, dtype=int))
        if np.any((k < 0) | (k > 8)):
            raise ValueError("shift k must lie in 0 to 8")
        table = self.thresholds(farads)
        held = x.copy()
        if rng is not None and self.sampled_noise > 0:
            held = held + self.sampled_noise * rng.standard_normal(x.shape)
        code = np.zeros(x.shape, dtype=int)
        for bit in MSB_BITS:
            trial = code + (1 << bit)
            seen = held
            if rng is not None and self.decision_noise > 0:
                seen = held + self.decision_noise * rng.standard_normal(x.shape)
            code = np.where(seen > table[trial - 1, k], trial, code)
        return code

    def drawn_threshold_errors(self, draws=100, seed=1):
        """t - t_ideal of every draw's 72 thresholds, common offset removed, in LSBm."""
        rng = np.random.default_rng(seed)
        ideal = ideal_thresholds()
        return np.array([offset_removed(self.thresholds(self.mismatch_draw(rng)) - ideal) / LSBM
                         for _ in range(draws)])

    def threshold_errors(self, draws=100, seed=1):
        """Worst |t - t_ideal| of each draw, common offset removed, in LSBm."""
        return np.max(np.abs(self.drawn_threshold_errors(draws, seed)), axis=(1, 2))

    def column_errors(self, draws=1000, seed=1, unit_mismatch=True):
        """Worst error at x of the 63 decided thresholds of each drawn column, in volts.

        Each draw takes the units' mismatch from the model and a comparator offset
        from its sigma, and adds the measured systematic errors and the nominal
        offset. The charge model's own nominal errors are left out, because the
        transistor benches behind the systematic terms already hold them.
        """
        rng = np.random.default_rng(seed)
        gain, _ = self.responses()
        nominal = self.thresholds()[:DECIDED]
        fixed = self.offset_pn / gain + self.systematic.table()
        worst = np.empty(draws)
        for draw in range(draws):
            farads = self.mismatch_draw(rng) if unit_mismatch else None
            offset = self.offset_sigma_pn / gain * rng.standard_normal()
            errors = self.thresholds(farads)[:DECIDED] - nominal + fixed + offset
            worst[draw] = np.max(np.abs(errors))
        return worst

    def column_yield(self, draws=1000, seed=1, unit_mismatch=True):
        """Share of drawn columns, in percent, whose decided thresholds all lie within the margin."""
        return 100.0 * float(np.mean(self.column_errors(draws, seed, unit_mismatch) <= MARGIN))


def trial_steps(code, shift):
    """Driven-net steps for an MSB trial code (8: the full-scale level) and shift k."""
    steps = {}
    span = VREFP - VREFN
    for bit in MSB_BITS:
        if code & (1 << bit):
            steps[f"DP{bit}"] = -span
            steps[f"DN{bit}"] = span
    if code == 8:
        steps.update({f"DP{bit}": -span for bit in MSB_BITS})
        steps.update({f"DN{bit}": span for bit in MSB_BITS})
        steps.update({"TERMP": -span, "TERMN": span})
    for index in range(shift):
        steps[f"TP{index}"] = span
        steps[f"TN{index}"] = -span
    return steps


@lru_cache(maxsize=8)
def trial_matrix(driven):
    """Steps of every driven net (columns) for trial codes 1 to 8 with shifts 0 to 8 (rows)."""
    matrix = np.zeros((8 * len(SHIFTS), len(driven)))
    for n in range(1, 9):
        for k in SHIFTS:
            for net, step in trial_steps(n, k).items():
                matrix[(n - 1) * len(SHIFTS) + k, driven.index(net)] = step
    return matrix


def offset_removed(errors):
    errors = np.asarray(errors, dtype=float)
    return errors - errors.mean()


def worst_after_offset(errors):
    """Worst |e - mean(e)|: the error left once the common offset is removed."""
    return float(np.max(np.abs(offset_removed(errors))))


def worst_difference(first, second):
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.shape != second.shape or first.size == 0:
        raise ValueError(f"cannot compare {first.shape} with {second.shape}")
    return float(np.max(np.abs(first - second)))


# parameter files
def read_params(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such parameter file")
    try:
        params = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: not a JSON parameter file ({error})") from None
    return params


def check_params(params, source):
    def fail(what):
        raise ParameterError(f"{source}: {what}")

    if not isinstance(params, dict) or params.get("format") != FORMAT:
        fail(f"not a parameter file of format '{FORMAT}'")
    for key in ("corner", "nets", "parasitic_farad", "units", "comparator", "noise", "systematic"):
        if key not in params:
            fail(f"no '{key}'")
    nets = params["nets"]
    if not isinstance(nets, list) or len(set(nets)) != len(nets) or not all(isinstance(net, str) for net in nets):
        fail("'nets' is not a list of distinct names")
    missing = [net for net in array_nets() if net not in nets]
    if missing:
        fail(f"'nets' lacks {', '.join(missing)}")
    try:
        matrix = np.array(params["parasitic_farad"], dtype=float)
    except (TypeError, ValueError):
        fail("'parasitic_farad' is not a matrix of numbers")
    if matrix.shape != (len(nets), len(nets)) or not np.all(np.isfinite(matrix)):
        fail(f"'parasitic_farad' is not a finite {len(nets)} x {len(nets)} matrix")
    fields = {"name", "top", "bottom", "width_um", "length_um", "farad"}
    if not isinstance(params["units"], list) or not params["units"]:
        fail("'units' is empty")
    for unit in params["units"]:
        if not isinstance(unit, dict) or set(unit) != fields:
            fail(f"a unit does not hold exactly {', '.join(sorted(fields))}: {unit}")
        if unit["top"] not in nets or unit["bottom"] not in nets:
            fail(f"unit {unit['name']} joins a net that is not listed")
        values = [unit["width_um"], unit["length_um"], unit["farad"]]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in values):
            fail(f"unit {unit['name']} has a size or value that is not a positive number")
    for group, names in (("comparator", ("offset_pn_v", "offset_sigma_pn_v")), ("noise", ("sampled_v", "decision_v"))):
        block = params[group]
        for name in names:
            value = block.get(name) if isinstance(block, dict) else None
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                fail(f"'{group}.{name}' is not a number")
    if params["noise"]["sampled_v"] < 0 or params["noise"]["decision_v"] < 0:
        fail("a noise rms is negative")
    if params["comparator"]["offset_sigma_pn_v"] < 0:
        fail("'comparator.offset_sigma_pn_v' is negative")
    check_systematic(params["systematic"], fail)


SYSTEMATIC_LENGTHS = {"sampling_levels": None, "sampling_errors": None, "coarse_gain": DECIDED,
                      "coarse_settling": DECIDED, "shift_levels_lsbm": 8}


def check_systematic(block, fail):
    if not isinstance(block, dict) or set(block) != set(SYSTEMATIC_LENGTHS):
        fail(f"'systematic' does not hold exactly {', '.join(sorted(SYSTEMATIC_LENGTHS))}")
    for name, length in SYSTEMATIC_LENGTHS.items():
        values = block[name]
        if not isinstance(values, list) or not all(isinstance(value, (int, float)) and math.isfinite(value)
                                                   for value in values):
            fail(f"'systematic.{name}' is not a list of numbers")
        if length is not None and len(values) != length:
            fail(f"'systematic.{name}' holds {len(values)} values, not {length}")
    levels = block["sampling_levels"]
    if len(levels) < 2 or len(levels) != len(block["sampling_errors"]) or np.any(np.diff(levels) <= 0):
        fail("'systematic.sampling_levels' must rise, with one error for each level")


def write_params(path, converter, extra=None):
    params = {
        "format": FORMAT,
        "corner": converter.corner,
        "nets": list(converter.nets),
        "parasitic_farad": converter.parasitic.tolist(),
        "units": [unit.__dict__ for unit in converter.units],
        "comparator": {"offset_pn_v": converter.offset_pn, "offset_sigma_pn_v": converter.offset_sigma_pn},
        "systematic": {name: list(getattr(converter.systematic, name)) for name in SYSTEMATIC_LENGTHS},
        "noise": {"sampled_v": converter.sampled_noise, "decision_v": converter.decision_noise},
    }
    params.update(extra or {})
    Path(path).write_text(json.dumps(params, indent=1) + "\n")
