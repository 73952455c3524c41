import shutil
import subprocess

import numpy as np
import pytest

from lavmul import blocks, oscdeck
from lavmul.blocks import Cycle, MeasurementError, Setting
from waveforms import square

VDD = 1.2
PS = 1e-12
NS = 1e-9



def toggles(time, moments, vdd=VDD):
    """A level that changes at every moment, starting low."""
    level = np.zeros_like(time)
    for index, moment in enumerate(moments):
        step = np.clip((time - moment) / (20 * PS) + 0.5, 0, 1)
        level = level + step if index % 2 == 0 else level - step
    return vdd * level


def oscillator_waves(periods, changes, line1=300 * PS, gate=40 * PS, line2=310 * PS, reset=150 * PS,
                     start=2 * NS):
    """Waveforms of an oscillator whose cycles have the given periods, built from the given delays."""
    rises_a = start + np.concatenate(([0.0], np.cumsum(periods)))
    rises_b = rises_a[:-1] + line1
    rises_bg = rises_b + gate
    rises_j = rises_bg + line2
    falls_a = rises_b + reset
    time = np.arange(0, rises_a[-1] + 1 * NS, 1 * PS)
    half = 0.45 * np.min(periods)
    return {"time": time, "a": square(time, rises_a, falls_a), "b": square(time, rises_b, rises_b + half),
            "xosc.bg": square(time, rises_bg, rises_bg + half), "j": square(time, rises_j, rises_j + half),
            "mark": toggles(time, changes)}, rises_a


# Code words

def test_code_bits_known_word():
    bits = Setting(2, 16 * 5 + 9, eps=1).bits
    assert [bits[pin] for pin in blocks.CODE_PINS] == [1, 0, 0, 0, 1, 0, 1, 1, 0, 0, 1, 1]


@pytest.mark.parametrize("fine, row, column, parity, z", [
    (16 * 5 + 9, 0, 2, 1, [0, 1, 1, 0]),     # selg 00101, seln 1001
    (16 * 26 + 3, 3, 1, 0, [0, 0, 1, 1]),    # selg 11010, seln 0011
    (16 * 31 + 15, 3, 3, 1, [0, 0, 0, 0]),
    (0, 0, 0, 0, [0, 0, 0, 0]),
])
def test_decoded_select_lines(fine, row, column, parity, z):
    levels = oscdeck.decoded(Setting(1, fine, eps=1))
    assert list(levels) == oscdeck.SELECT_PINS
    assert [levels[f"row{k}"] for k in range(4)] == [int(k == row) for k in range(4)]
    assert [levels[f"col{k}"] for k in range(4)] == [int(k == column) for k in range(4)]
    assert (levels["par"], [levels[f"z{k}"] for k in range(3, -1, -1)]) == (parity, z)
    assert (levels["band1"], levels["band0"], levels["eps"]) == (0, 1, 1)


def test_decoded_select_lines_reject_a_bad_setting():
    with pytest.raises(ValueError):
        oscdeck.decoded(Setting(1, 16, eps=2))
    with pytest.raises(ValueError):
        oscdeck.decoded(Setting(4, 16))


def test_decoded_line_names_each_pin_once():
    decoder, line = oscdeck.decoded_line("lin", "lout", [f"q_{pin}" for pin in oscdeck.SELECT_PINS])
    assert decoder.split()[-1] == "codedec" and line.split()[-1] == "dline"
    assert len(decoder.split()) == 1 + len(oscdeck.DECODER_INPUTS) + len(oscdeck.DECODED_PINS) + 3
    assert line.split()[1:4] == ["lin", "ld", "rst_n"] and "d_selg0" not in line and "e_par" in line
    assert len(line.split()) == 4 + 2 * len(oscdeck.SELECT_PINS) + 6


def test_code_bits_out_of_range():
    with pytest.raises(ValueError):
        Setting(4, 0).bits
    with pytest.raises(ValueError):
        Setting(0, 512).bits
    with pytest.raises(ValueError):
        Setting(0, 0, eps=2).bits


# Code stepping

def test_segment_rises_known_split():
    rises = np.arange(20) * 1.0
    # changes just after rises 6 and 10
    found = blocks.segment_rises(rises, [6.1, 10.1], kept=2)
    assert [list(part) for part in found] == [[5, 6, 7], [9, 10, 11], [17, 18, 19]]


def test_segment_rises_restart_leaves_the_new_start_out():
    rises = np.array([0, 1, 2, 3, 4, 5, 10, 11, 12, 13, 14], dtype=float)
    # the change at 5.1 stops the ring, which starts again at 10
    found = blocks.segment_rises(rises, [5.1], kept=2, restart=[False, True])
    assert [list(part) for part in found] == [[3, 4, 5], [12, 13, 14]]
    with pytest.raises(MeasurementError):
        blocks.segment_rises(rises, [5.1], kept=2, restart=[False])


def test_restart_follows_big_jumps_and_band_changes():
    settings = [Setting(0, 3), Setting(0, 4), Setting(0, 100), Setting(1, 100)]
    assert blocks.restarts(settings) == [False, False, True, True]


def test_segment_rises_too_short_fails():
    rises = np.arange(12) * 1.0
    with pytest.raises(MeasurementError):
        blocks.segment_rises(rises, [6.1, 8.1], kept=2)
    with pytest.raises(MeasurementError):
        blocks.segment_rises(rises[::-1], [6.1], kept=2)


def test_stepped_cycles_known_delays():
    # code 0 runs 1000 ps cycles, code 1 runs 1200 ps after one 1100 ps cycle that is dropped
    periods = [1000 * PS] * 6 + [1100 * PS] + [1200 * PS] * 4
    data, rises = oscillator_waves(periods, changes=[])
    data["mark"] = toggles(data["time"], [rises[5] + 100 * PS])
    settings = [Setting(0, 10), Setting(1, 20)]
    first, second = blocks.stepped_cycles(data, settings, VDD)
    assert first.period == pytest.approx(1000 * PS, abs=0.05 * PS)
    assert second.period == pytest.approx(1200 * PS, abs=0.05 * PS)
    assert second.setting == Setting(1, 20)
    assert second.line1 == pytest.approx(300 * PS, abs=0.05 * PS)
    assert second.gate == pytest.approx(40 * PS, abs=0.05 * PS)
    assert second.line2 == pytest.approx(310 * PS, abs=0.05 * PS)
    assert second.reset == pytest.approx(150 * PS, abs=0.05 * PS)
    assert second.set_path == pytest.approx((1200 - 650) * PS, abs=0.05 * PS)
    assert second.high_fraction == pytest.approx(450 / 1200, abs=1e-4)


def test_stepped_cycles_unsettled_fails():
    periods = [1000 * PS] * 6 + [1100 * PS, 1200 * PS, 1207 * PS, 1200 * PS]
    data, rises = oscillator_waves(periods, changes=[])
    data["mark"] = toggles(data["time"], [rises[5] + 100 * PS])
    with pytest.raises(MeasurementError, match="disagree"):
        blocks.stepped_cycles(data, [Setting(0, 10), Setting(1, 20)], VDD)


def test_stepped_cycles_missing_change_fails():
    data, _ = oscillator_waves([1000 * PS] * 8, changes=[])
    with pytest.raises(MeasurementError, match="code changes"):
        blocks.stepped_cycles(data, [Setting(0, 10), Setting(1, 20)], VDD)


def test_reference_path_known_delays():
    time = np.arange(0, 6 * NS, 1 * PS)
    ref, j = 1 * NS, 2.5 * NS
    data = {"time": time, "ckref": square(time, [ref], []),
            "xosc.s": square(time, [ref + 60 * PS, j + 70 * PS], [ref + 500 * PS, j + 500 * PS]),
            "a": square(time, [ref + 150 * PS, j + 170 * PS], [ref + 900 * PS, j + 900 * PS]),
            "j": square(time, [j], [j + 400 * PS])}
    found = blocks.reference_path(data, VDD)
    assert found["ref_to_s"] == pytest.approx(60 * PS, abs=0.05 * PS)
    assert found["ref_to_a"] == pytest.approx(150 * PS, abs=0.05 * PS)
    assert found["j_to_s"] == pytest.approx(70 * PS, abs=0.05 * PS)
    assert found["j_to_a"] == pytest.approx(170 * PS, abs=0.05 * PS)


def test_sequencer_gives_a_last_step_on_the_running_ring_one_more_cycle():
    text = blocks.sequencer([Setting(0, 3), Setting(0, 4), Setting(0, 5)], cycles=3)
    assert "0: return 6;" in text and "1: return 3;" in text and "2: return 4;" in text
    text = blocks.sequencer([Setting(0, 3), Setting(0, 300)], cycles=3)
    assert "1: return 6;" in text


@pytest.mark.skipif(not shutil.which("iverilog"), reason="needs Icarus")
def test_sequencer_restarts_the_ring_on_a_jump(tmp_path, monkeypatch):
    # a short first hold keeps the bench short; the hold itself is checked below
    monkeypatch.setattr(blocks, "FIRST_HOLD", 4)
    settings = [Setting(0, 3), Setting(0, 4), Setting(3, 511, 1)]
    (tmp_path / "stepper.sv").write_text(blocks.sequencer(settings, cycles=6))
    (tmp_path / "bench.sv").write_text("""
`timescale 1ps/1fs
module bench;
  logic clk = 0, tick = 0;
  logic band1, band0, selg4, selg3, selg2, selg1, selg0, seln3, seln2, seln1, seln0, eps;
  logic rst_n, sel_ref, ckref, mark, done;
  stepper dut (.*);
  initial begin
    #200;
    repeat (50) begin
      tick = 1;
      #120 tick = 0;
      #380;
    end
  end
  initial begin
    #600;
    repeat (25) begin
      clk = 1;
      #500 clk = 0;
      #500;
    end
  end
  always @(rst_n, sel_ref, ckref, mark, done, band1, selg4)
    $display("%0d %b %b %b %b %b %b%b", $time, rst_n, sel_ref, ckref, mark, done, band1, selg4);
endmodule
""")
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "bench.vvp"), str(tmp_path / "stepper.sv"),
                    str(tmp_path / "bench.sv")], check=True)
    lines = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True,
                           check=True).stdout.split("\n")
    events = [(int(line.split()[0]), line.split()[1:]) for line in lines if line.strip()]
    changes = {time: word for time, word in events}

    # reset released at tick 4, start edge on tick 5, sel_ref to j as it ends
    assert changes[1700][0] == "1" and changes[2200][2] == "1" and changes[2320][1:3] == ["0", "0"]
    # six rises later a code step without a restart, six more and a restart into band 3
    assert changes[7600][3] == "1" and changes[7600][:2] == ["1", "0"]
    assert changes[13600][:2] == ["0", "1"] and changes[13600][3] == "0" and changes[13600][5] == "11"
    # hold of three ticks after a code with a 1.3 ns guess, then the start edge and six rises to done
    assert changes[14700][0] == "1" and changes[15200][2] == "1" and changes[15320][1:3] == ["0", "0"]
    assert [time for time, word in events if word[4] == "1"][0] == 20600


# Interpolator steps

def test_tap_settings_cover_one_tap():
    settings = blocks.tap_settings(2, 7)
    assert settings == [Setting(2, 112), Setting(2, 116), Setting(2, 120), Setting(2, 124), Setting(2, 127, 1)]
    every = blocks.tap_settings(2, 7, range(17))
    assert len(every) == 17 and every[15] == Setting(2, 127) and every[16] == Setting(2, 127, 1)
    with pytest.raises(ValueError):
        blocks.tap_settings(0, 32)
    with pytest.raises(ValueError):
        blocks.tap_settings(0, 3, (0, 8, 4, 16))


def tap_cycles(periods, band=1, selg=4, weights=blocks.TAP_WEIGHTS):
    return [Cycle(setting, period, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.5)
            for setting, period in zip(blocks.tap_settings(band, selg, weights), periods)]


def test_step_profile_known_answer():
    even = 2000 * PS + np.array(blocks.TAP_WEIGHTS) * 4 * PS
    assert blocks.step_profile(tap_cycles(even)) == pytest.approx(np.arange(17))
    bent = even.copy()
    bent[1] += 2 * PS
    profile = blocks.step_profile(tap_cycles(bent))
    # w = 4 reads 4.5 of 16 LSB; w = 2 lies halfway to it
    assert profile[4] == pytest.approx(4.5)
    assert profile[2] == pytest.approx(2.25)
    assert profile[16] == pytest.approx(16)
    dense = blocks.step_profile(tap_cycles(2000 * PS + np.arange(17) * 4 * PS, weights=range(17)), range(17))
    assert dense == pytest.approx(np.arange(17))


def test_step_profile_garbled_fails():
    even = 2000 * PS + np.array(blocks.TAP_WEIGHTS) * 4 * PS
    with pytest.raises(MeasurementError):
        blocks.step_profile(tap_cycles(even)[:4])
    with pytest.raises(MeasurementError):
        blocks.step_profile(tap_cycles(even)[::-1])
    with pytest.raises(MeasurementError):
        blocks.step_profile(tap_cycles(even[::-1]))


# bbpd offset

def comparator(turn, pin_offset):
    """A comparator that reads early while skew < turn; the pins see the skew plus pin_offset."""
    def read(skew):
        return skew < turn, skew + pin_offset
    return read


@pytest.mark.parametrize("turn, pin_offset, expected", [
    (3 * PS, 2 * PS, -5 * PS),
    (-4 * PS, 1 * PS, 3 * PS),
    (0.0, 0.0, 0.0),
])
def test_bisect_offset_sign_and_size(turn, pin_offset, expected):
    assert blocks.bisect_offset(comparator(turn, pin_offset), steps=16) == pytest.approx(expected, abs=0.01 * PS)


def test_bisect_offset_without_a_turn_fails():
    with pytest.raises(MeasurementError):
        blocks.bisect_offset(comparator(100 * PS, 0.0))
    with pytest.raises(MeasurementError):
        blocks.bisect_offset(lambda skew: (skew > 0, skew))


def test_bbpd_reading_known_answer():
    time = np.arange(0, 11.2 * NS, 1 * PS)
    ref = 10 * NS
    rises_j = np.array([6, 8, 10.007]) * NS
    data = {"time": time, "ckref": square(time, [ref], []), "j": square(time, rises_j, rises_j + 0.9 * NS),
            "early": square(time, [10.6 * NS], [])}
    early, skew = blocks.bbpd_reading(data, VDD)
    assert early
    assert skew == pytest.approx(7 * PS, abs=0.05 * PS)
    data["early"] = np.zeros_like(time)
    assert not blocks.bbpd_reading(data, VDD)[0]
    data["j"] = square(time, rises_j[:2], rises_j[:2] + 0.9 * NS)
    with pytest.raises(MeasurementError):
        blocks.bbpd_reading(data, VDD)


# Runs that stop early

def stepped_run(periods, changes_after=(), done_after=None, done_delay=100 * PS, start=2 * NS):
    """A stepped run from a start edge at `start`: a changes at the given rise numbers, done `done_delay` after
    rise number `done_after` (never when None), s 90 ps ahead of every a rise."""
    data, rises = oscillator_waves(periods, changes=[], start=start)
    time = data["time"]
    data["mark"] = toggles(time, [rises[number] + 100 * PS for number in changes_after])
    data["ckref"] = square(time, [start - 150 * PS], [start - 30 * PS])
    data["xosc.s"] = square(time, rises - 90 * PS, rises + 200 * PS)
    data["done"] = (np.zeros_like(time) if done_after is None
                    else square(time, [rises[done_after] + done_delay], []))
    return data, rises


RING = [Setting(0, 10), Setting(0, 11), Setting(0, 12)]


def test_finished_codes_of_a_whole_run():
    # counts 6, 3 and 4: changes after rises 5 and 8, done at the fourth rise of the last code (rise 12)
    assert blocks.code_cycles(RING, cycles=3) == [6, 3, 4]
    data, _ = stepped_run([1000 * PS] * 14, changes_after=(5, 8), done_after=12)
    assert blocks.finished_codes(data, RING, VDD, cycles=3) == 3


def test_finished_codes_when_the_ring_stops_in_the_last_code():
    # the stall timer raises done 5 ns after the last code's second rise
    data, _ = stepped_run([1000 * PS] * 10, changes_after=(5, 8), done_after=10, done_delay=5 * NS)
    assert blocks.finished_codes(data, RING, VDD, cycles=3) == 2


def test_finished_codes_when_the_run_ends_early():
    data, _ = stepped_run([1000 * PS] * 8, changes_after=(5,))
    assert blocks.finished_codes(data, RING, VDD, cycles=3) == 1
    data, _ = stepped_run([1000 * PS] * 4)
    assert blocks.finished_codes(data, RING, VDD, cycles=3) == 0


def test_finished_codes_with_too_many_changes_fails():
    data, _ = stepped_run([1000 * PS] * 14, changes_after=(3, 5, 8, 10), done_after=12)
    with pytest.raises(MeasurementError, match="code changes"):
        blocks.finished_codes(data, RING, VDD, cycles=3)


def test_stepped_cycles_of_the_finished_codes_only():
    periods = [1000 * PS] * 6 + [1100 * PS] * 3 + [1300 * PS] * 2
    data, _ = stepped_run(periods, changes_after=(5, 8))
    first, second = blocks.stepped_cycles(data, RING, VDD, count=2)
    assert first.period == pytest.approx(1000 * PS, abs=0.05 * PS)
    assert second.period == pytest.approx(1100 * PS, abs=0.05 * PS)
    with pytest.raises(MeasurementError):
        blocks.stepped_cycles(data, RING, VDD, count=3)


def test_rerun_guesses_follow_the_longest_period_over_its_guess():
    # code 12 ran 1.2 ns against a 1.375 ns guess, the most of the three: twice 2.9 / 1.375
    periods = [1000 * PS] * 6 + [1100 * PS] * 3 + [1200 * PS] * 2
    data, _ = stepped_run(periods, changes_after=(5, 8))
    assert blocks.guess_ns(RING[2]) == pytest.approx(1.375)
    guesses = blocks.rerun_guesses(data, RING, VDD, RING[2:])
    assert guesses == pytest.approx([5.8])
    # 400 ps periods fit every guess as it is
    data, _ = stepped_run([400 * PS] * 8, changes_after=(5,))
    assert blocks.rerun_guesses(data, RING, VDD, RING) == pytest.approx([2 * blocks.guess_ns(s) for s in RING])


def fake_runs(monkeypatch, tmp_path, decks):
    """run_stepped on canned waveforms, one a deck in order; returns the guesses each deck was built with."""
    built = []
    monkeypatch.setattr(blocks.spice, "folder", lambda: tmp_path)
    monkeypatch.setattr(blocks.spice, "corner", lambda: {"vdd": VDD})
    monkeypatch.setattr(blocks, "deck_head", lambda title, *rest: f"* {title}\n")

    def compile_stepper(name, settings, cycles, guesses, start_cycles, first_hold=None):
        built.append((list(settings), guesses))
        target = tmp_path / f"{name}.vvp"
        target.write_text("")
        return target

    queue = list(decks)
    monkeypatch.setattr(blocks, "compile_stepper", compile_stepper)
    monkeypatch.setattr(blocks.spice, "run", lambda name, text, where: "")
    monkeypatch.setattr(blocks.waves, "read_wrdata", lambda path, names: queue.pop(0))
    return built


def test_run_stepped_reruns_the_codes_a_stopped_ring_left(monkeypatch, tmp_path):
    first, _ = stepped_run([1000 * PS] * 6 + [1100 * PS] * 3 + [1200 * PS] * 2, changes_after=(5, 8),
                           done_after=10, done_delay=5 * NS)
    again, _ = stepped_run([1200 * PS] * 6, done_after=5)
    built = fake_runs(monkeypatch, tmp_path, [first, again])
    found, reference = blocks.run_stepped("steps", RING, cycles=3)
    assert [cycle.setting for cycle in found] == RING
    assert [cycle.period for cycle in found] == pytest.approx([1000 * PS, 1100 * PS, 1200 * PS], abs=0.05 * PS)
    assert built[0] == (RING, None)
    assert built[1][0] == RING[2:] and built[1][1] == pytest.approx([5.8])
    assert reference["ref_to_a"] == pytest.approx(150 * PS, abs=0.05 * PS)


def test_run_stepped_gives_up_after_its_reruns(monkeypatch, tmp_path):
    stopped, _ = stepped_run([1000 * PS] * 4, done_after=3, done_delay=5 * NS)
    fake_runs(monkeypatch, tmp_path, [stopped] * (blocks.RERUNS + 1))
    with pytest.raises(MeasurementError, match="still unmeasured"):
        blocks.run_stepped("steps", RING, cycles=3)


@pytest.mark.skipif(not shutil.which("iverilog"), reason="needs Icarus")
def test_sequencer_ends_a_run_whose_ring_stopped(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "FIRST_HOLD", 4)
    # a 1.3125 ns guess gives a stall limit of 11 ticks; ckout stops after its rise at 4600 ps
    settings = [Setting(0, 3), Setting(0, 4)]
    assert blocks.stall_ticks(settings) == [11, 11]
    (tmp_path / "stepper.sv").write_text(blocks.sequencer(settings, cycles=6))
    (tmp_path / "bench.sv").write_text("""
`timescale 1ps/1fs
module bench;
  logic clk = 0, tick = 0;
  logic band1, band0, selg4, selg3, selg2, selg1, selg0, seln3, seln2, seln1, seln0, eps;
  logic rst_n, sel_ref, ckref, mark, done;
  stepper dut (.*);
  initial begin
    #200;
    repeat (60) begin
      tick = 1;
      #120 tick = 0;
      #380;
    end
  end
  initial begin
    #2600;
    repeat (3) begin
      clk = 1;
      #500 clk = 0;
      #500;
    end
  end
  always @(mark, done)
    $display("%0d %b %b", $time, mark, done);
endmodule
""")
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "bench.vvp"), str(tmp_path / "stepper.sv"),
                    str(tmp_path / "bench.sv")], check=True)
    lines = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True,
                           check=True).stdout.split("\n")
    events = [line.split() for line in lines if line.strip()]
    assert [int(time) for time, mark, done in events if done == "1"][0] == 9700
    assert all(mark == "0" for _, mark, _ in events)


def test_first_start_waits_the_reset_hold():
    settings = [Setting(0, 3), Setting(0, 4)]
    assert blocks.hold_ticks(settings)[0] == 4
    assert blocks.hold_ticks(settings)[0] * blocks.TICK == pytest.approx(blocks.RESET_HOLD)


def test_finished_codes_at_the_stop_level_of_a_high_supply():
    # the deck stops at the first point with done above 0.6 V; at 1.29 V that is below vdd / 2 and still finished
    data, _ = stepped_run([1000 * PS] * 14, changes_after=(5, 8), done_after=12)
    stop = np.argmax(data["done"] > 0.5 * VDD) + 1
    data = {name: wave[:stop] for name, wave in data.items()}
    data["done"][-1] = 0.602
    assert blocks.finished_codes(data, RING, 1.29, cycles=3) == 3
    data["done"][-1] = 0.598
    assert blocks.finished_codes(data, RING, 1.29, cycles=3) == 2


def test_run_stepped_takes_one_hold_at_every_supply_and_temperature(monkeypatch, tmp_path):
    seen = []

    class Built(Exception):
        pass

    def compile_stepper(name, settings, cycles, guesses, start_cycles, first_hold=None):
        seen.append(first_hold)
        raise Built

    monkeypatch.setattr(blocks.spice, "folder", lambda: tmp_path)
    monkeypatch.setattr(blocks.spice, "corner", lambda: {"vdd": VDD})
    monkeypatch.setattr(blocks, "compile_stepper", compile_stepper)
    monkeypatch.setattr(blocks, "FIRST_HOLD", 36)
    for supply, temp in ((None, None), (1.17, None), (None, 125.0), (1.14, 125.0)):
        with pytest.raises(Built):
            blocks.run_stepped("steps", RING, supply, temp, cycles=3)
    assert seen == [36, 36, 36, 36]

    # a hold given by the bench wins at the corner and away from it
    seen.clear()
    for supply, temp in ((None, None), (1.17, 125.0)):
        with pytest.raises(Built):
            blocks.run_stepped("steps", RING, supply, temp, cycles=3, first_hold=60)
    assert seen == [60, 60]


def test_first_hold_is_the_one_given():
    settings = [Setting(0, 3), Setting(0, 300)]
    assert blocks.hold_ticks(settings, first_hold=36)[0] == 36
    assert blocks.hold_ticks(settings)[0] == blocks.FIRST_HOLD
    assert blocks.hold_ticks(settings, first_hold=36)[1:] == blocks.hold_ticks(settings)[1:]
