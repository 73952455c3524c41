"""Delay-line code arithmetic shared by the model and the benches."""

from dataclasses import dataclass

BANDS = 4
SELG_MAX = 31
SELN_STEPS = 16
CODE_MAX = SELN_STEPS * (SELG_MAX + 1) - 1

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

    def __post_init__(self):
        for name, (_, width) in FIELDS.items():
            value = getattr(self, name)
            if not 0 <= value < 1 << width:
                raise ValueError(f"{name} = {value} does not fit in {width} bits")

    @property
    def fine(self):
        return fine_code(self.selg, self.seln)

    @classmethod
    def from_fine(cls, band, fine, n=0):
        selg, seln = split_fine(fine)
        return cls(band, selg, seln, n)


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


def run_length(code_prev, code, n, m):
    """Length of a run in period steps, above m times the period at code 0.

    Cycles 1 and 2 run on the previous run's code and cycles 3 to m on the new one, and n of those get the
    epsilon step, so R = 2 C_prev + (m - 2) C + n.
    """
    msel_for(m)
    if not 0 <= n <= m - 3:
        raise ValueError(f"n = {n} outside 0 to {m - 3} for m = {m}")
    return 2 * code_prev + (m - 2) * code + n


def next_code(length, code_prev, m):
    """Code C and epsilon count n that make a run of `length` steps after a run on code_prev.

    The result is not clipped to 0..511; saturating it is the controller's job.
    """
    msel_for(m)
    return divmod(length - 2 * code_prev, m - 2)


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
