"""Duty bench: the open-loop oscillator near 500 MHz into 100 fF, one mismatch sample a run."""

from . import spice
from .oscdeck import Setting, sweep

TARGET_HZ = 500e6
TOLERANCE = 0.05

# codes near 500 MHz from the tuning bench (schematic); ff needs band 1, because band 0 stops near 510 MHz there
START = {"tt": Setting(0, 320), "ss": Setting(0, 124), "ff": Setting(1, 370)}
SPREAD = (-40, 0, 40)


def nearest(periods, target_s):
    """Index of the period nearest the target."""
    if not periods:
        raise ValueError("no periods to choose from")
    return min(range(len(periods)), key=lambda k: abs(periods[k] - target_s))


def main():
    """Duty at the code nearest 500 MHz among three around the corner's guess, all in one run. Where none comes
    within 5 % of 500 MHz the bench fails, because a duty figure at another frequency is not the one the row
    asks for."""
    guess = START.get(spice.corner()["process"], START["tt"])
    settings = [Setting(guess.band, min(max(guess.fine + offset, 0), 511)) for offset in SPREAD]
    found = sweep(settings, "duty", cycles=3, step_ps=10)
    best = nearest([edges.period for edges in found], 1 / TARGET_HZ)
    edges, setting = found[best], settings[best]
    if abs(edges.period * TARGET_HZ - 1) > TOLERANCE:
        raise spice.SimulationError(f"500 MHz is out of reach: band {setting.band} code {setting.fine} gives "
                                    f"{1e-6 / edges.period:.1f} MHz and duty {100 * edges.duty:.2f} %")
    print(f"frequency_mhz = {1e-6 / edges.period:.4f}")
    print(f"band = {setting.band}")
    print(f"code = {setting.fine}")
    print(f"duty_pct = {100 * edges.duty:.4f}")


if __name__ == "__main__":
    main()
