"""Collection window width and position model"""

import json

import numpy as np

from . import trim

SUPPLIES = (1.62, 1.8, 1.98)
TEMPERATURES = (0.0, 27.0, 85.0)
FIT_CODES = (8, 24)
PIXEL_COUNT = 8
TRIM_CONDITION = (1.8, 27.0)
WIDTH_LIMITS_PS = (480.0, 720.0)
YIELD_DIES = 10000
YIELD_SEED = 1

# The trim measurement error of the width budget is a bound, so it is drawn uniformly within it.
TRIM_ERROR_PS = 5.0

GRID_SHAPES = {
    "root_to_root_ps": (len(FIT_CODES),),
    "core_ps": (len(FIT_CODES), PIXEL_COUNT),
    "lead_ps": (),
    "open_tree_ps": (PIXEL_COUNT,),
    "photon_ps": (PIXEL_COUNT,),
    "capture_open_ps": (),
    "capture_close_ps": (len(FIT_CODES),),
}


class ParameterError(ValueError):
    pass


def lagrange_weights(nodes, x):
    """Weights of the polynomial through the nodes, evaluated at x."""
    weights = []
    for i, node in enumerate(nodes):
        weight = 1.0
        for k, other in enumerate(nodes):
            if k != i:
                weight *= (x - other) / (node - other)
        weights.append(weight)
    return np.array(weights)


def interpolate(grid, supplies, temperatures, supply, temperature):
    """Quadratic in supply and in temperature through a 3 x 3 grid of values or arrays.

    This is the product of three-point Lagrange polynomials, so it returns the grid value
    at every grid point.
    """
    grid = np.asarray(grid, dtype=float)
    by_supply = lagrange_weights(supplies, supply)
    by_temperature = lagrange_weights(temperatures, temperature)
    return np.tensordot(by_supply, np.tensordot(by_temperature, grid, axes=(0, 1)), axes=(0, 0))


def law_from_widths(width_low, width_high, codes=FIT_CODES):
    """A and B of W = A / (16 + code) + B through the widths at two codes, element by element."""
    inverse_low = 1.0 / (trim.BASE_UNITS + codes[0])
    inverse_high = 1.0 / (trim.BASE_UNITS + codes[1])
    slope = (np.asarray(width_low, dtype=float) - np.asarray(width_high, dtype=float)) / (inverse_low - inverse_high)
    return slope, np.asarray(width_low, dtype=float) - slope * inverse_low


def correlated_normal(generator, covariance, count):
    """Draws of a zero-mean multivariate normal; a singular covariance is allowed."""
    values, vectors = np.linalg.eigh(np.asarray(covariance, dtype=float))
    root = vectors * np.sqrt(np.clip(values, 0.0, None))
    return generator.standard_normal((count, len(values))) @ root.T


def sigma_and_correlation(covariance):
    """Standard deviations and correlation matrix of a covariance."""
    covariance = np.asarray(covariance, dtype=float)
    sigma = np.sqrt(np.clip(np.diag(covariance), 0.0, None))
    scale = np.where(sigma > 0, sigma, 1.0)
    return sigma, covariance / np.outer(scale, scale)


def same_condition(first, second):
    return abs(first[0] - second[0]) < 1e-6 and abs(first[1] - second[1]) < 1e-6


class WindowModel:
    """Collection window width and position of one corner's process, from its block simulations.

    The collection window is the range of photon arrival times that read 01. The width of pixel
    j's collection window, in ps, at supply V, temperature T and trim code c is

        W_j = A / (16 + c) + B + C_j + K_close - K_open + D + P_j

    A and B (functions of V and T) are the trim law of the root-to-root delay, from win_open
    at 50% at its tree root to win_close at 50% at its tree root, of lead_delay, trim_bias and
    window_delay simulated together at codes 8 and 24. C_j is the close tree's delay less the
    open tree's, root to pixel j's clock pins, from the drawn core driven with the blocks' own
    root edges. The closing edge's slope follows the code, so C_j has a law of its own through
    the same codes, C_j = a_j / (16 + c) + b_j.

    K_open and K_close are the capture offsets of the two edges: the collection edge less the
    clock pin's edge less the photon-to-flip-flop delay F_j, common to the pixels, from photons
    placed across each edge in the drawn core. A flip-flop still takes a detector edge that
    reaches it some picoseconds after its clock pin, by its clock buffers' delay less its setup
    time, and the closing edge's offset grows with its slower clock, so the collection window
    is wider than the clock edges. K_close follows the code through its values at codes 8 and
    24, K_close = k_a / (16 + c) + k_b; K_open is taken at code 24, since lead_delay is not
    trimmed.

    All of these are simulated at 1.62, 1.8 and 1.98 V and at 0, 27 and 85 C in the corner's
    process and interpolated quadratically in supply and in temperature through those nine
    points.

    D = dA / (16 + c) + dB is the die's mismatch. (dA, dB) at 27 C and 1.8 V and at the
    corner's supply and temperature follow a multivariate normal whose covariance comes from
    fixed-seed mismatch copies of trim_bias and window_delay, so the two conditions are
    correlated as the blocks make them. P_j is the pixel's own mismatch of its close less open
    clock path (tree and flip-flop clock buffers), with the sigma of fixed-seed mismatch copies
    of the drawn core at the corner's supply and temperature. Each pixel draws its own P_j,
    which it keeps at every condition. The pixels of a real die share the upper tree stages and
    trim takes out their common part, so independent draws overstate the spread a little.

    The window lead from the trigger at the driver input to the opening of pixel j's collection
    window is

        L_j = L + O_j - F_j + K_open

    with L the delay from the trigger pin to the open tree's root, O_j the open tree's delay to
    pixel j's clock pin and F_j the pixel's photon-to-flip-flop delay, by which the collection
    window runs ahead of the clock edges.
    """

    def __init__(self, parameters):
        if not isinstance(parameters, dict):
            raise ParameterError("a parameter set is a mapping")
        missing = [key for key in ("corner", "supplies", "temperatures", "die", "pixel", *GRID_SHAPES)
                   if key not in parameters]
        if missing:
            raise ParameterError(f"the parameter set lacks {', '.join(missing)}")
        self.parameters = parameters
        self.corner = str(parameters["corner"])

        # check the grid
        try:
            self.supplies = tuple(float(value) for value in parameters["supplies"])
            self.temperatures = tuple(float(value) for value in parameters["temperatures"])
        except (TypeError, ValueError):
            raise ParameterError("the grid's supplies and temperatures must be numbers") from None
        for name, axis in (("supplies", self.supplies), ("temperatures", self.temperatures)):
            if len(axis) != 3 or not all(low < high for low, high in zip(axis, axis[1:])):
                raise ParameterError(f"the grid's {name} must be three rising values")
        self.grids = {}
        for name, shape in GRID_SHAPES.items():
            try:
                grid = np.asarray(parameters[name], dtype=float)
            except (TypeError, ValueError):
                raise ParameterError(f"{name} is not a grid of numbers") from None
            if grid.shape != (3, 3) + shape or not np.all(np.isfinite(grid)):
                raise ParameterError(f"{name} must be a finite grid of shape {(3, 3) + shape}")
            self.grids[name] = grid

        # check the die term
        die = parameters["die"]
        try:
            self.die_conditions = [(float(supply), float(temperature)) for supply, temperature in die["conditions"]]
            self.die_covariance = np.asarray(die["covariance"], dtype=float)
        except (TypeError, ValueError, KeyError):
            raise ParameterError("the die term needs conditions of (supply, temperature) and a covariance") from None
        size = 2 * len(self.die_conditions)
        if not self.die_conditions or self.die_covariance.shape != (size, size):
            raise ParameterError(f"the die covariance must be {size} x {size}, A and B at each condition")
        if not np.all(np.isfinite(self.die_covariance)) or not np.allclose(self.die_covariance,
                                                                           self.die_covariance.T):
            raise ParameterError("the die covariance must be finite and symmetric")
        if np.linalg.eigvalsh(self.die_covariance).min() < -1e-6 * max(1.0, np.abs(self.die_covariance).max()):
            raise ParameterError("the die covariance is not positive semidefinite")
        if not any(same_condition(condition, TRIM_CONDITION) for condition in self.die_conditions):
            raise ParameterError("the die term has no condition at 27 C and 1.8 V, where trim is set")

        # check the pixel term
        try:
            self.pixel_sigma = float(parameters["pixel"]["sigma_ps"])
        except (TypeError, ValueError, KeyError):
            raise ParameterError("the pixel term needs its sigma_ps") from None
        if not np.isfinite(self.pixel_sigma) or self.pixel_sigma < 0:
            raise ParameterError("the pixel sigma must be a finite number of 0 or more")

    @classmethod
    def load(cls, path):
        try:
            with open(path) as handle:
                parameters = json.load(handle)
        except (OSError, json.JSONDecodeError) as error:
            raise ParameterError(f"cannot read the parameter set {path}: {error}") from None
        return cls(parameters)

    def save(self, path):
        with open(path, "w") as handle:
            json.dump(self.parameters, handle, indent=1)

    def grid_value(self, name, supply, temperature):
        return interpolate(self.grids[name], self.supplies, self.temperatures, supply, temperature)

    # nominal window
    def root_law(self, supply, temperature):
        """A and B of the root-to-root delay."""
        return law_from_widths(*self.grid_value("root_to_root_ps", supply, temperature))

    def core_law(self, supply, temperature):
        """a_j and b_j of each pixel's close less open tree delay."""
        core = self.grid_value("core_ps", supply, temperature)
        return law_from_widths(core[0], core[1])

    def capture_law(self, supply, temperature):
        """k_a and k_b - K_open, the law of the collection window's excess over the clock edges."""
        slope, offset = law_from_widths(*self.grid_value("capture_close_ps", supply, temperature))
        return slope, offset - self.grid_value("capture_open_ps", supply, temperature)

    def pixel_law(self, supply, temperature):
        """A + a_j + k_a and B + b_j + k_b - K_open, the trim law of each pixel's nominal width."""
        slope, offset = self.root_law(supply, temperature)
        core_slope, core_offset = self.core_law(supply, temperature)
        capture_slope, capture_offset = self.capture_law(supply, temperature)
        return slope + core_slope + capture_slope, offset + core_offset + capture_offset

    def width(self, supply, temperature, code, die=None, pixel=None):
        """Width of each pixel in ps (last axis); die and pixel are draws of draw_dies, or None."""
        slope, offset = self.pixel_law(supply, temperature)
        codes = np.asarray(code, dtype=float)
        width = slope / (trim.BASE_UNITS + codes[..., None]) + offset
        if die is not None:
            index = self.die_index(supply, temperature)
            die_slope, die_offset = die[..., 2 * index], die[..., 2 * index + 1]
            width = width + (die_slope / (trim.BASE_UNITS + codes) + die_offset)[..., None]
        if pixel is not None:
            width = width + pixel
        return width

    def position(self, supply, temperature):
        """Lead from the trigger to the opening of each pixel's collection window, in ps."""
        return (self.grid_value("lead_ps", supply, temperature) + self.grid_value("open_tree_ps", supply, temperature)
                - self.grid_value("photon_ps", supply, temperature)
                + self.grid_value("capture_open_ps", supply, temperature))

    def die_index(self, supply, temperature):
        for index, condition in enumerate(self.die_conditions):
            if same_condition(condition, (supply, temperature)):
                return index
        raise ParameterError(f"the die term is known at {self.die_conditions}, not at {supply} V and {temperature} C")

    # trim and yield
    def draw_dies(self, count, seed):
        """Die terms (count x 2 per die condition), pixel terms (count x 8) and trim errors (count x 2)."""
        generator = np.random.default_rng(seed)
        die = correlated_normal(generator, self.die_covariance, count)
        pixel = self.pixel_sigma * generator.standard_normal((count, PIXEL_COUNT))
        errors = generator.uniform(-TRIM_ERROR_PS, TRIM_ERROR_PS, (count, len(FIT_CODES)))
        return die, pixel, errors

    def trim(self, die=None, pixel=None, errors=None):
        """Code that the production procedure sets from the pixels' mean collection window width at 27 C and 1.8 V.

        The mean width at each fit code, with its measurement error, gives A and B, and the
        code whose predicted width is nearest 600 ps is set (the lower code on a tie).
        """
        measured = [self.width(*TRIM_CONDITION, code, die, pixel).mean(axis=-1) for code in FIT_CODES]
        if errors is not None:
            measured = [width + errors[..., index] for index, width in enumerate(measured)]
        slope, offset = law_from_widths(*measured)
        if np.any(slope <= 0):
            raise ParameterError("the width does not fall as the code rises")
        codes = np.array(trim.CODES)
        predicted = slope[..., None] / (trim.BASE_UNITS + codes) + offset[..., None]
        return codes[np.argmin(np.abs(predicted - trim.TARGET_PS), axis=-1)]

    def yield_percent(self, supply, temperature, count=YIELD_DIES, seed=YIELD_SEED):
        """Share of drawn dies, each trimmed, whose every pixel meets the width row at the conditions."""
        die, pixel, errors = self.draw_dies(count, seed)
        codes = self.trim(die, pixel, errors)
        width = self.width(supply, temperature, codes, die, pixel)
        low, high = WIDTH_LIMITS_PS
        return 100.0 * np.mean(np.all((width >= low) & (width <= high), axis=-1))
