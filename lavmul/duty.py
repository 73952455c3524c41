"""Duty bench: the open-loop oscillator near 500 MHz into 100 fF, one mismatch sample a run."""

from . import spice
from .oscdeck import Setting, measure

TARGET_HZ = 500e6
TOLERANCE = 0.05

# codes nearest 500 MHz on the tuning curves (schematic); ff needs band 1, because band 0 at code 511 is still
# above 500 MHz there
CODES = {"tt": Setting(0, 340), "ss": Setting(0, 160), "ff": Setting(1, 386)}


def main():
    """Duty at the corner's code. Where it is not within 5 % of 500 MHz the bench fails, because a duty figure
    at another frequency is not the one the row asks for."""
    process = spice.corner()["process"]
    if process not in CODES:
        raise spice.SimulationError(f"no code near 500 MHz is known for process {process}")
    setting = CODES[process]
    edges = measure(setting, "duty", cycles=3, step_ps=20)
    if abs(edges.period * TARGET_HZ - 1) > TOLERANCE:
        raise spice.SimulationError(f"500 MHz is out of reach: band {setting.band} code {setting.fine} gives "
                                    f"{1e-6 / edges.period:.1f} MHz and duty {100 * edges.duty:.2f} %")
    print(f"frequency_mhz = {1e-6 / edges.period:.4f}")
    print(f"band = {setting.band}")
    print(f"code = {setting.fine}")
    print(f"duty_pct = {100 * edges.duty:.4f}")


if __name__ == "__main__":
    main()
