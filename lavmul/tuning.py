"""Tuning bench: the open-loop oscillator in every band at the codes of 10 % and 90 % of the range."""

from . import spice
from .code import CODE_MAX
from .oscdeck import Setting, guess_period_ns, measure

LOW = round(0.1 * CODE_MAX)
HIGH = round(0.9 * CODE_MAX)

# 80 or more time steps a cycle, more than the 50 that a frequency needs
STEPS_PER_CYCLE = 80
STEP_PS = 20


def band_overlap_pct(frequencies):
    """Smallest overlap of neighbouring bands' 10 % to 90 % ranges, as a share of the faster band's low end.

    frequencies[band] = (f at LOW, f at HIGH). Band b+1 is the slower one, so its top (f at LOW) must lie
    above band b's bottom (f at HIGH) for the two ranges to overlap.
    """
    if len(frequencies) < 2:
        raise ValueError("band overlap needs two bands or more")
    shares = []
    for band in range(len(frequencies) - 1):
        bottom = frequencies[band][1]
        top_of_next = frequencies[band + 1][0]
        shares.append(100 * (top_of_next - bottom) / bottom)
    return min(shares)


def main():
    frequencies, idle, pulses = [], [], []
    for band in range(4):
        # Each code runs on its own, so that its transient is cut to this corner's share of the guess. The step
        # stays short of whole femtoseconds, as in the loop decks. With a round step the last time point of a
        # quiet stretch can fall within rounding of the stop time (band 3 at ss stopped there with a time step
        # too small).
        step = min(STEP_PS, guess_period_ns(Setting(band, LOW)) * 1e3 / STEPS_PER_CYCLE)
        slow, fast = (measure(Setting(band, code), f"tuning_b{band}_c{code}", cycles=2, step_ps=round(step) - 0.0007)
                      for code in (HIGH, LOW))
        pair = (1e-6 / fast.period, 1e-6 / slow.period)
        if not pair[0] > pair[1]:
            raise spice.SimulationError(f"band {band}: code {LOW} gives {pair[0]:.1f} MHz, not above code {HIGH} "
                                        f"at {pair[1]:.1f} MHz")
        if frequencies and not pair[0] < frequencies[-1][0]:
            raise spice.SimulationError(f"band {band} at code {LOW} is not slower than band {band - 1}")
        idle += [slow.idle, fast.idle]
        pulses += [slow.pulses.max(), fast.pulses.max()]
        print(f"f_band{band}_code{LOW}_mhz = {pair[0]:.4f}")
        print(f"f_band{band}_code{HIGH}_mhz = {pair[1]:.4f}")
        frequencies.append(pair)

    print(f"f_code10_mhz = {max(low for low, _ in frequencies):.4f}")
    print(f"f_code90_mhz = {min(high for _, high in frequencies):.4f}")
    print(f"band_overlap_pct = {band_overlap_pct(frequencies):.3f}")
    print(f"pulse_max_ps = {1e12 * max(pulses):.1f}")
    print(f"idle_min_ps = {1e12 * min(idle):.1f}")


if __name__ == "__main__":
    main()
