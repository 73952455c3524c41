"""Delay-line code arithmetic shared by the model, the logic bench and the transistor benches."""

from dataclasses import dataclass

BANDS = 4
SELG_MAX = 31
SELN_STEPS = 16
CODE_MAX = SELN_STEPS * (SELG_MAX + 1) - 1

# coarse search limits, about 10 % and 90 % of a band
SELG_LOW = 3
SELG_HIGH = 28

# divider setting msel against m
MODULI = (8, 10, 12)

# CODE_SET and CODE registers: field, lowest bit, width
FIELDS = {
    "band": (13, 2),
    "selg": (8, 5),
    "seln": (4, 4),
    "n": (0, 4),
}


@dataclass(frozen=True)
class Code:
    band: int
    selg: int
    seln: int
    n: int = 0
    eps12: int = 0

    def __post_init__(self):
        for name, (_, width) in FIELDS.items():
            value = getattr(self, name)
            if not 0 <= value < 1 << width:
                raise ValueError(f"{name} = {value} does not fit in {width} bits")
        if self.eps12 not in (0, 1):
            raise ValueError(f"eps12 = {self.eps12} is not a bit")

    @property
    def fine(self):
        return fine_code(self.selg, self.seln)

    @classmethod
    def from_fine(cls, band, fine, n=0, eps12=0):
        selg, seln = split_fine(fine)
        return cls(band, selg, seln, n, eps12)


def fine_code(selg, seln):
    """C = 16 selg + seln."""
    if not (0 <= selg <= SELG_MAX and 0 <= seln < SELN_STEPS):
        raise ValueError(f"selg = {selg}, seln = {seln} out of range")
    return SELN_STEPS * selg + seln


def split_fine(fine):
    """(selg, seln) of a fine code C."""
    if not 0 <= fine <= CODE_MAX:
        raise ValueError(f"fine code {fine} outside 0 to {CODE_MAX}")
    return divmod(fine, SELN_STEPS)


def modulus(msel):
    """m for a divider setting msel."""
    if msel not in range(len(MODULI)):
        raise ValueError(f"msel = {msel} selects no modulus")
    return MODULI[msel]


def msel_for(m):
    if m not in MODULI:
        raise ValueError(f"m = {m} is not one of {MODULI}")
    return MODULI.index(m)


def length_range(m):
    """Lowest and highest run length that the tracking state can hold: C = 0 to 511 with r = 0 to m-1."""
    msel_for(m)
    return 0, m * (CODE_MAX + 1) - 1


def run_length(c12, code, n, m):
    """R = 2 c12 + (m-2) C + n, in period steps above m times the period at code 0.

    c12 is the code of cycles 1 and 2, which is the previous run's code plus its eps12.
    """
    msel_for(m)
    if not 0 <= n <= m - 2:
        raise ValueError(f"n = {n} outside 0 to {m - 2} for m = {m}")
    return 2 * c12 + (m - 2) * code + n


def next_code(length, c12, m):
    """Code C, epsilon count n and eps12 that give a run of `length` steps after cycles 1 and 2 at c12.

    C and r are the quotient and remainder of R by m, and n = r - 2 (c12 - C) puts r cycles at C+1 in all.
    n is clamped to 0..m-2, which only a whole-code step or a restart needs. C is not clipped to 0..511;
    saturating it is the controller's job.
    """
    msel_for(m)
    code, remainder = divmod(length, m)
    n = min(max(remainder - 2 * (c12 - code), 0), m - 2)
    return code, n, int(2 * remainder >= m)


def cycle_codes(c12, code, n, m):
    """Fine code of each of the m cycles of a run, cycle 1 first (C+1 written as code + 1)."""
    msel_for(m)
    if not 0 <= n <= m - 2:
        raise ValueError(f"n = {n} outside 0 to {m - 2} for m = {m}")
    return [c12, c12] + [code] * (m - 2 - n) + [code + 1] * n


def encode(code):
    """CODE_SET or CODE register word of a Code."""
    word = 0
    for name, (low, _) in FIELDS.items():
        word |= getattr(code, name) << low
    return word


def decode(word):
    """Code held in a CODE_SET or CODE register word. Bit 15 must be clear."""
    if not 0 <= word < 1 << 15:
        raise ValueError(f"register word {word:#x} has bits above 14")
    return Code(**{name: (word >> low) & ((1 << width) - 1) for name, (low, width) in FIELDS.items()})


def selector_taps(selg):
    """Coarse taps (even, odd) that the even and odd selectors pass for a selg."""
    if not 0 <= selg <= SELG_MAX:
        raise ValueError(f"selg = {selg} out of range")
    return 2 * ((selg + 1) // 2), 2 * (selg // 2) + 1


def selector_weights(selg, seln, eps):
    """Interpolator units (even side, odd side) for a code and the epsilon bit.

    The late tap gets seln + eps units and the early tap the rest. The late tap is the odd one when selg is
    even and the even one when selg is odd, so a step of selg moves only the selector with no units.
    """
    if not (0 <= selg <= SELG_MAX and 0 <= seln < SELN_STEPS and eps in (0, 1)):
        raise ValueError(f"selg = {selg}, seln = {seln}, eps = {eps} out of range")
    late = seln + eps
    early = SELN_STEPS - late
    return (early, late) if selg % 2 == 0 else (late, early)
