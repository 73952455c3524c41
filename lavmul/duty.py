"""Duty bench: the open-loop oscillator near 500 MHz into 100 fF, one mismatch sample a run."""

from . import spice
from .code import CODE_MAX
from .oscdeck import Setting, measure

TARGET_HZ = 500e6
TOLERANCE = 0.05

# Codes nearest 500 MHz: the median of the codes that the ten mismatch samples of each corner settled on in the
# clean-clone CI run of 2252a34 (schematic; tt 306 to 310, ss 141 to 143 where 160 missed, ff 348 to 351), so
# that most samples need one run. ff needs band 1, because band 0 at code 511 is still above 500 MHz there.
CODES = {"tt": Setting(0, 307), "ss": Setting(0, 142), "ff": Setting(1, 349)}

# a second code this far from the first gives the slope when the corner's code misses 500 MHz
PROBE_SPAN = 128


def near_target(period):
    return abs(period * TARGET_HZ - 1) <= TOLERANCE


def code_for_target(first, second):
    """Code at which the straight line through two (code, period) points reaches 1/TARGET_HZ."""
    (code_a, period_a), (code_b, period_b) = first, second
    if code_a == code_b or period_a == period_b:
        raise ValueError("two distinct codes with distinct periods are needed")
    slope = (period_b - period_a) / (code_b - code_a)
    if slope <= 0:
        raise ValueError(f"the period falls with the code ({slope * 1e12:.3f} ps a code)")
    code = round(code_a + (1 / TARGET_HZ - period_a) / slope)
    if not 0 <= code <= CODE_MAX:
        raise ValueError(f"500 MHz needs code {code}, outside 0 to {CODE_MAX}")
    return code


def main():
    """Duty at the corner's code, or at a code found from two runs where that one misses 500 MHz.

    A duty figure at another frequency is not the one the row asks for, so the bench fails if the code it ends
    on is still not within 5 % of 500 MHz.
    """
    process = spice.corner()["process"]
    if process not in CODES:
        raise spice.SimulationError(f"no code near 500 MHz is known for process {process}")
    setting = CODES[process]
    edges = measure(setting, "duty", cycles=3, step_ps=20)

    # supply and temperature away from the process's own corner
    if not near_target(edges.period):
        probe_code = setting.fine - PROBE_SPAN if edges.period > 1 / TARGET_HZ else setting.fine + PROBE_SPAN
        probe = measure(Setting(setting.band, probe_code), "duty_probe", cycles=3, step_ps=20)
        try:
            code = code_for_target((setting.fine, edges.period), (probe_code, probe.period))
        except ValueError as error:
            raise spice.SimulationError(f"500 MHz is out of reach in band {setting.band}: {error}") from error
        print(f"note: band {setting.band} code {setting.fine} gives {1e-6 / edges.period:.1f} MHz here, so the "
              f"code was taken from a second run at code {probe_code}")
        setting = Setting(setting.band, code)
        edges = measure(setting, "duty_found", cycles=3, step_ps=20)
    if not near_target(edges.period):
        raise spice.SimulationError(f"500 MHz is out of reach: band {setting.band} code {setting.fine} gives "
                                    f"{1e-6 / edges.period:.1f} MHz and duty {100 * edges.duty:.2f} %")
    print(f"frequency_mhz = {1e-6 / edges.period:.4f}")
    print(f"band = {setting.band}")
    print(f"code = {setting.fine}")
    print(f"duty_pct = {100 * edges.duty:.4f}")


if __name__ == "__main__":
    main()
