"""Duty bench: the open-loop oscillator near 500 MHz into 100 fF, one mismatch sample a run."""

from . import spice
from .code import CODE_MAX
from .oscdeck import Setting, measure

TARGET_HZ = 500e6
TOLERANCE = 0.05
ATTEMPTS = 3

# first guesses near 500 MHz, from the loop bench's fit (band 0 reaches 500 MHz near code 36 at tt and 233 at ff)
START = {"tt": Setting(0, 36), "ss": Setting(0, 0), "ff": Setting(0, 233)}
GUESS_STEP_S = 4.2e-12


def main():
    """Duty at the code nearest 500 MHz in band 0. Where no code comes within 5 % of 500 MHz the bench fails,
    because a duty figure at another frequency is not the one the row asks for."""
    setting = START.get(spice.corner()["process"], START["tt"])
    slope, previous = GUESS_STEP_S, None
    for attempt in range(ATTEMPTS):
        edges, measured = measure(setting, f"duty_{attempt}", cycles=2, step_ps=20), setting
        if abs(edges.period * TARGET_HZ - 1) <= TOLERANCE:
            break
        if previous:
            slope = (edges.period - previous[1]) / (setting.fine - previous[0]) or slope
        previous = (setting.fine, edges.period)
        fine = min(max(round(setting.fine + (1 / TARGET_HZ - edges.period) / slope), 0), CODE_MAX)
        if fine == setting.fine:
            break
        setting = Setting(setting.band, fine)

    if abs(edges.period * TARGET_HZ - 1) > TOLERANCE:
        raise spice.SimulationError(f"500 MHz is out of reach in band 0: code {measured.fine} gives "
                                    f"{1e-6 / edges.period:.1f} MHz and duty {100 * edges.duty:.2f} %")
    print(f"frequency_mhz = {1e-6 / edges.period:.4f}")
    print(f"code = {measured.fine}")
    print(f"duty_pct = {100 * edges.duty:.4f}")


if __name__ == "__main__":
    main()
