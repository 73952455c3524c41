"""Carry bench: the loop on transistors started in lock where the dither crosses a selg carry (m = 10)."""

import numpy as np

from . import loop, spice
from .code import CODE_MAX, SELN_STEPS
from .loop import M

CARRY_DECKS = 2


def nearest_carry(code):
    """Code a = 16 selg + 15 nearest to `code`, the lower one on a tie, with a + 1 still a code."""
    if not isinstance(code, (int, np.integer)) or not 0 <= code <= CODE_MAX:
        raise ValueError(f"code {code!r} is not a fine code")
    carries = range(SELN_STEPS - 1, CODE_MAX, SELN_STEPS)
    return min(carries, key=lambda carry: (abs(carry - code), carry))


def carry_lengths(carry, m=M):
    """Run lengths on both sides of the carry: m a + m - 1 (at a and a with eps) and m (a + 1)."""
    return m * carry + m - 1, m * (carry + 1)


def carry_reference(rows, d_ref_a, d_j_a, carry, m=M):
    """Reference period (s) that puts the crossing of J with the edge midway between the carry's two lengths.

    rows are the fit's (code, period) at the carry and the code above it. A run at m a + r lasts
    (m - r) T(a) + r T(a + 1) from its first A, and J_m comes d_j_a before the A that would follow.
    """
    periods = dict(rows)
    if carry not in periods or carry + 1 not in periods:
        raise ValueError(f"the fit holds no periods at codes {carry} and {carry + 1}")
    below = periods[carry] + (m - 1) * periods[carry + 1]
    above = m * periods[carry + 1]
    return d_ref_a - d_j_a + (below + above) / 2


def recentre(reference_s, lower_error, upper_error):
    """Reference period that puts the two J errors evenly on both sides of the edge, to 0.1 ps."""
    if not (np.isfinite(reference_s) and np.isfinite(lower_error) and np.isfinite(upper_error)):
        raise ValueError("a J error or the reference period is missing")
    return round((reference_s + (lower_error + upper_error) / 2) * 1e13) / 1e13


def carry_lock_fit(band, carry, reference_s):
    """Lock fit at the carry's two lengths, the reference period moved once if they do not bracket the edge.

    Returns the reference period, the two J errors and whether they bracket. Moving the reference moves both
    errors alike, so a second deck is made only when the longer length's J is later than the shorter's.
    """
    lower, _ = carry_lengths(carry)
    for deck in range(CARRY_DECKS):
        runs = loop.lock_fit_runs(band, lower, reference_s, f"lockfit{deck}")
        errors = [run.j_error for run in runs]
        if errors[0] < 0 <= errors[1]:
            return reference_s, errors, True
        if errors[1] <= errors[0]:
            print("note: J comes earlier at the longer length, so no reference period brackets the carry")
            return recentre(reference_s, *errors), errors, False
        if deck + 1 < CARRY_DECKS:
            reference_s = recentre(reference_s, *errors)
            print(f"note: lock-fit deck {deck} does not bracket the carry; the reference moves to "
                  f"{reference_s * 1e12:.1f} ps")
    return reference_s, errors, False


def main():
    vdd = spice.corner()["vdd"]

    # band and carry
    band, guess, _, _ = loop.first_guess()
    carry = nearest_carry(guess)
    print(f"guess_band = {band}")
    print(f"guess_code = {guess}")
    print(f"carry_code = {carry}")
    print(f"carry_selg = {carry // SELN_STEPS}")

    # fit at the carry, and the reference period from it
    runs = loop.fit(band, carry, 1)
    rows, d_ref_a, d_j_a = loop.fit_figures(band, runs)
    reference = round(carry_reference(rows, d_ref_a, d_j_a, carry) * 1e13) / 1e13
    print(f"fit_reference_period_ps = {reference * 1e12:.1f}")

    # lock fit at that reference
    cpu = spice.cpu_seconds()
    reference, errors, bracketed = carry_lock_fit(band, carry, reference)
    print(f"lockfit_bracketed = {int(bracketed)}")
    print(f"carry_step_ps = {(errors[1] - errors[0]) * 1e12:.3f}")
    print(f"lockfit_cpu_s = {spice.cpu_seconds() - cpu:.0f}")
    print(f"reference_period_ps = {reference * 1e12:.1f}")

    # transistor run from the shorter length, as in the loop bench
    lower, _ = carry_lengths(carry)
    print(f"transistor_start_length = {lower}")
    cpu = spice.cpu_seconds()
    transistor, stop = loop.start_transistor_run(band, lower, reference)
    spice.finish(transistor)
    print(f"cpu_s_per_ns = {(spice.cpu_seconds() - cpu) / stop:.3f}")
    loop.print_figures(loop.run_figures(loop.transistor_waves(), vdd, reference_s=reference))
    print(f"cpu_total_s = {spice.cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
