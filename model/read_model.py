# ----------------------------------------------------------------------------
# read_model.py                bitline split and bit-error rate of a read
# ----------------------------------------------------------------------------
"""Bitline split and bit-error rate of a sunretainsram read.

A read pulls the selected row's read wordline low through its driver and the
shared footer. Each column's read bitline, precharged to VDD, then discharges
through the read device of its selected cell, while the timing node x
discharges through seven copies of that device into the replica wordline.
When x has fallen far enough it closes the cut in series with the footer,
which ends the read current, and then fires sense enable. The charge that one
cell draws from its bitline until sense enable grows with the capacitance
that the delay code adds to x:

    q_cell(code) = q_cell0 + code * q_step

and the split at sense enable is that charge on the bitline:

    split(code) = q_cell(code) / c_bl

The model takes q_cell from a block run in which the bitlines stay at VDD, so
it leaves out the small loss of read current as the bitline itself falls.

The sense amp reads a bit wrong when its input offset, together with the
spread of the cell's read current, exceeds the split. With both Gaussian,

    sigma(code) = sqrt(sigma_os**2 + (sigma_i * split(code))**2)
    ber(code)   = Q(split(code) / sigma(code)),   Q(z) = erfc(z / sqrt(2)) / 2

Calibration chooses the least code whose checkerboard reads without error,
and adds one.
"""

from dataclasses import dataclass
from math import erfc, sqrt

CODES = range(8)


@dataclass(frozen=True)
class ReadBlocks:
    """Figures of the block runs at one corner and supply."""
    vdd: float          # supply, V
    c_bl: float         # read bitline capacitance, F
    q_cell0: float      # charge one cell draws from its bitline until sense enable, code 0, C
    q_step: float       # charge that one code step adds, C
    sigma_os: float = 0.0   # sense amp input offset, V (sigma)
    sigma_i: float = 0.0    # relative spread of a cell's read current (sigma)

    def __post_init__(self):
        for name in ("vdd", "c_bl", "q_cell0"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive, not {getattr(self, name)}")
        if self.q_step < 0 or self.sigma_os < 0 or self.sigma_i < 0:
            raise ValueError("q_step, sigma_os and sigma_i cannot be negative")


def charge(blocks, code):
    """Charge one cell draws from its bitline until sense enable, C."""
    if code not in CODES:
        raise ValueError(f"delay code {code} is not one of 0 to 7")
    return blocks.q_cell0 + code * blocks.q_step


def split(blocks, code):
    """Bitline split at sense enable, V."""
    return charge(blocks, code) / blocks.c_bl


def bit_error_rate(blocks, code):
    """Probability that one read of one bit comes out wrong."""
    s = split(blocks, code)
    sigma = sqrt(blocks.sigma_os ** 2 + (blocks.sigma_i * s) ** 2)
    if sigma == 0:
        return 0.0
    return erfc(s / (sigma * sqrt(2))) / 2


def calibrated_code(blocks, bits, margin=1):
    """Least code at which `bits` reads all come out right with probability
    one half or more, plus the margin, capped at 7. None when no code does."""
    for code in CODES:
        if (1 - bit_error_rate(blocks, code)) ** bits >= 0.5:
            return min(code + margin, CODES[-1])
    return None


def line_fit(values):
    """Intercept and slope of the straight line through the figures of each
    code, by least squares: q_cell0 and q_step from the charges of the codes."""
    codes = sorted(values)
    if len(codes) < 2:
        raise ValueError("a fit needs the figures of two codes or more")
    n = len(codes)
    mean_k = sum(codes) / n
    mean_v = sum(values[k] for k in codes) / n
    slope = (sum((k - mean_k) * (values[k] - mean_v) for k in codes)
             / sum((k - mean_k) ** 2 for k in codes))
    return mean_v - slope * mean_k, slope


def error_pct(model, reference):
    """Difference of the model from the reference, percent of the reference."""
    if reference == 0:
        raise ValueError("the reference is zero")
    return 100 * abs(model - reference) / abs(reference)
