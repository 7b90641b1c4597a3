import numpy as np
import pytest

from bridgekey import blocks
from bridgekey.blocks import fit_noise, loop_figures, noise_sources, offset_nulls, read_raw, staircase_threshold
from bridgekey.trace import TraceError

PERIOD = 50e-9


# NOISE
def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.9e}")
        lines += [f"\t{vectors[name][point]:.9e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def spectrum(white=(17e-9) ** 2, flicker=2.3e-11, gain=300.0, with_bridge=True):
    frequency = np.logspace(0, 8, 81)
    density = np.sqrt(white + flicker / frequency)
    vectors = {"frequency": frequency, "inoise_spectrum": density, "onoise_spectrum": density * gain}
    part = density * gain / 3
    vectors["onoise_n.xgm.xmi1.nsg13_lv_pmos"] = part
    vectors["onoise_n.xgm.xmi1.nsg13_lv_pmos_flicker"] = part * np.sqrt(flicker / frequency / density ** 2)
    if with_bridge:
        vectors["onoise_n.xcell.xr1.nr1"] = part / 2
        vectors["onoise_n.xcell.xr1.nr1_body 1/f noise"] = part / 4
    return vectors


def test_noise_fit_known_answer(tmp_path):
    write_raw(tmp_path / "noise.raw", spectrum())
    raw = read_raw(tmp_path / "noise.raw")
    noise = fit_noise(raw["frequency"], raw["inoise_spectrum"])
    assert noise.white == pytest.approx((17e-9) ** 2, rel=0.01)
    assert noise.flicker == pytest.approx(2.3e-11, rel=0.01)
    assert noise.per_period() == pytest.approx(17e-9 * np.sqrt(1e7), rel=0.01)


def test_noise_sources_are_input_referred(tmp_path):
    write_raw(tmp_path / "noise.raw", spectrum(gain=300.0))
    sources = noise_sources(read_raw(tmp_path / "noise.raw"))
    density = np.sqrt((17e-9) ** 2 + 2.3e-11 / np.logspace(0, 8, 81))
    assert sources["gm"] == pytest.approx(density / 3, rel=1e-6)
    assert sources["bridge"] == pytest.approx(density / 6, rel=1e-6)


def test_a_run_without_resistor_noise_fails(tmp_path):
    write_raw(tmp_path / "noise.raw", spectrum(with_bridge=False))
    with pytest.raises(TraceError, match="xcell"):
        noise_sources(read_raw(tmp_path / "noise.raw"))


def test_garbled_or_missing_noise_output_fails(tmp_path):
    write_raw(tmp_path / "noise.raw", spectrum())
    text = (tmp_path / "noise.raw").read_text()
    (tmp_path / "cut.raw").write_text(text[: len(text) // 2])
    with pytest.raises(TraceError):
        read_raw(tmp_path / "cut.raw")
    (tmp_path / "words.raw").write_text(text.replace("Values:", "Values:\n 0\tnan?"))
    with pytest.raises(TraceError):
        read_raw(tmp_path / "words.raw")
    with pytest.raises(OSError):
        read_raw(tmp_path / "absent.raw")


def test_a_spectrum_that_is_not_white_plus_flicker_fails():
    frequency = np.logspace(0, 8, 81)
    with pytest.raises(TraceError):
        fit_noise(frequency, np.full(frequency.size, np.nan))


# OFFSETS
def test_offset_nulls_known_answer_in_both_orders():
    table = [[0.0, 1e-9, -2e-9], [1e-3, 1e-9 + 1e-7, -2e-9 + 1e-7]]
    nulls, gm = offset_nulls(table)
    assert nulls == pytest.approx([-1e-5, 2e-5])
    assert gm == pytest.approx([1e-4, 1e-4])
    nulls, _ = offset_nulls([[0.0, -2e-9, 1e-9], [1e-3, -2e-9 + 1e-7, 1e-9 + 1e-7]])
    assert nulls == pytest.approx([2e-5, -1e-5])


def test_offset_nulls_keep_their_sign_for_a_negative_transconductance():
    nulls, _ = offset_nulls([[0.0, 1e-9], [1e-3, 1e-9 - 1e-7]])
    assert nulls == pytest.approx([1e-5])


def test_garbled_offset_sweep_fails():
    with pytest.raises(TraceError):
        offset_nulls([[0.0, 1e-9]])
    with pytest.raises(TraceError):
        offset_nulls([[0.0, 1e-9], [2e-3, 2e-9]])
    with pytest.raises(TraceError):
        offset_nulls([[0.0, 1e-9, 1e-9], [1e-3, 2e-9, 0.0]])


# LOOP CONSTANTS
def opened_loop(b1=0.11, ufs=4.4e-3, a2=0.45, vq=24.4e-3, k=0.9, first_delay=1.2e-9, offset=30e-6, vdd=1.2,
                toggle_delay=0.6e-9, gap=0.3e-9):
    """The loop deck's waveform built from known figures: +1 mV, UP pulse in period 4, -1 mV from the middle of
    period 5, DN pulse in period 7, the chop phases toggling after each rising edge, and the two comparator
    staircases."""
    step = 0.1e-9
    time = np.arange(0, 14 * PERIOD, step)
    phase = (time % PERIOD) / PERIOD
    clk = np.where(phase < 0.5, vdd, 0.0)
    release = 3.5 * PERIOD + first_delay
    toggled = np.floor((time - toggle_delay) / PERIOD) % 2 == 0
    inside = np.abs((time - toggle_delay + PERIOD / 2) % PERIOD - PERIOD / 2) > gap / 2
    rstb = np.where(time >= release, vdd, 0.0)
    flip = 8 * PERIOD + 25e-9
    dv = np.where(time < flip, 1e-3, -1e-3)
    period = np.floor(time / PERIOD).astype(int)
    up = np.where(period == 7, vdd, 0.0)
    dn = np.where(period == 10, vdd, 0.0)
    slope = b1 * (dv + offset) / ufs / PERIOD
    pulse = np.where(phase < 0.5, b1 / (0.5 * PERIOD), 0.0) * (up - dn) / vdd
    x1 = np.cumsum(np.where(time >= release, slope - pulse, 0.0)) * step
    x2 = np.zeros_like(time)
    level = 0.0
    for fall in np.arange(4 * PERIOD + 25e-9, 14 * PERIOD, PERIOD):
        level += a2 * np.interp(fall, time, x1)
        x2[time >= fall + 5e-9] = level
    wave = {"time": time, "clk": clk, "rstb": rstb, "up": up, "dn": dn, "x1": x1, "x2": x2, "dv": dv,
            "ch1": np.where(toggled & inside, vdd, 0.0), "ch2": np.where(~toggled & inside, vdd, 0.0)}
    for tag, base in (("a", 14e-3), ("b", 27e-3)):
        wave["stair" + tag] = base + 1e-3 * period
        q2, q1 = np.zeros_like(time), np.zeros_like(time)
        for start in range(14):
            fall = start * PERIOD + 25e-9
            held = (time >= fall + 2e-9) & (time < fall + PERIOD + 2e-9)
            value = base + 1e-3 * start
            q2[held] = vdd if value > vq else 0.0
            q1[held] = vdd if value > vq / k else 0.0
        wave["q2" + tag], wave["q1" + tag] = q2, q1
    return wave


def test_loop_figures_known_answer():
    loop, offset, _, _ = loop_figures(opened_loop(), 1.2)
    assert loop.b1 == pytest.approx(0.11, rel=0.01)
    assert loop.ufs == pytest.approx(4.4e-3, rel=0.01)
    assert loop.a2 == pytest.approx(0.45, rel=0.02)
    assert offset == pytest.approx(30e-6, abs=3e-6)
    assert loop.first == pytest.approx((50e-9 - 1.2e-9) / PERIOD, abs=0.01)
    assert loop.toggles == pytest.approx((0.5 + 0.6e-9 / PERIOD,), abs=0.002)
    assert loop.vq_up == pytest.approx(24.4e-3, abs=0.5e-3)
    assert loop.k == pytest.approx(0.9, abs=0.03)


def test_thresholds_in_the_upper_staircase():
    loop, _, _, _ = loop_figures(opened_loop(vq=31.6e-3, k=1.1), 1.2)
    assert loop.vq_up == pytest.approx(31.6e-3, abs=0.5e-3)
    assert loop.k == pytest.approx(1.1, abs=0.04)
    assert abs(loop.x1_start) < 1e-3


def test_chop_phase_follows_a_late_toggle():
    loop, _, _, _ = loop_figures(opened_loop(toggle_delay=3e-9), 1.2)
    assert loop.toggles == pytest.approx((0.5 + 3e-9 / PERIOD,), abs=0.002)


def test_loop_figures_fail_without_chop_toggles():
    wave = opened_loop()
    wave["ch2"] = np.zeros_like(wave["ch2"])
    wave["ch1"] = np.full_like(wave["ch1"], 1.2)
    with pytest.raises(TraceError):
        loop_figures(wave, 1.2)


def test_loop_figures_see_the_sign_of_the_offset():
    _, offset, _, _ = loop_figures(opened_loop(offset=-50e-6), 1.2)
    assert offset == pytest.approx(-50e-6, abs=3e-6)


def test_loop_figures_fail_without_a_release():
    wave = opened_loop()
    wave["rstb"] = np.zeros_like(wave["rstb"])
    with pytest.raises(TraceError):
        loop_figures(wave, 1.2)


def test_loop_figures_fail_on_a_missing_vector():
    wave = opened_loop()
    del wave["q1a"]
    with pytest.raises(TraceError):
        loop_figures(wave, 1.2)


def test_staircase_that_never_decides_fails():
    wave = opened_loop(vq=45e-3)
    rises = np.arange(PERIOD, 14 * PERIOD, PERIOD)
    falls = np.arange(25e-9, 14 * PERIOD, PERIOD)
    with pytest.raises(TraceError):
        staircase_threshold(wave, (("staira", "q2a"), ("stairb", "q2b")), rises, falls, 0.6)


def test_staircase_with_a_narrow_uneven_stretch_is_taken_at_its_middle():
    wave = opened_loop(vq=24.5e-3)
    wave["q2a"][(wave["time"] > 13 * PERIOD) & (wave["time"] < 13 * PERIOD + 20e-9)] = 0.0
    rises = np.arange(PERIOD, 14 * PERIOD, PERIOD)
    falls = np.arange(25e-9, 14 * PERIOD, PERIOD)
    threshold = staircase_threshold(wave, (("staira", "q2a"), ("stairb", "q2b")), rises, falls, 0.6)
    assert threshold == pytest.approx(25.5e-3, abs=1e-6)


def test_staircase_with_a_wide_uneven_stretch_fails():
    wave = opened_loop()
    wave["q2b"][wave["time"] > 11 * PERIOD] = 0.0
    rises = np.arange(PERIOD, 14 * PERIOD, PERIOD)
    falls = np.arange(25e-9, 14 * PERIOD, PERIOD)
    with pytest.raises(TraceError):
        staircase_threshold(wave, (("staira", "q2a"), ("stairb", "q2b")), rises, falls, 0.6)


def test_operating_point_keeps_one_instance_and_its_subcircuits(tmp_path):
    listing = tmp_path / "single.txt"
    listing.write_text("ch1 = 0.000000e+00\nxc1.sump = 6.125000e-01\nxc1.xgm.fp = -1.5e-03\n"
                       "xc10.sump = 9.9e-01\nn.xc1.xgm.xmb.nsg13_lv_pmos#gp = 7.0e-01\n")
    assert blocks.operating_point(listing, "xc1") == {"sump": 0.6125, "xgm.fp": -1.5e-3}


def test_operating_point_refuses_a_listing_without_the_instance_or_with_garbage(tmp_path):
    listing = tmp_path / "single.txt"
    listing.write_text("ch1 = 0.000000e+00\nxc2.sump = 6.1e-01\n")
    with pytest.raises(TraceError):
        blocks.operating_point(listing, "xc1")
    for garbage in ("nan", "1.2.3"):
        listing.write_text(f"xc1.sump = 6.1e-01\nxc1.sumn = {garbage}\n")
        with pytest.raises(TraceError):
            blocks.operating_point(listing, "xc1")
    with pytest.raises(OSError):
        blocks.operating_point(tmp_path / "missing.txt", "xc1")


def chop_wave(residual, own, toggle=0.0, release=0.9e-9, stop=160e-9, gap=0.4e-9):
    """Chop phase, reset and delivered charge of a copy whose current is residual + own while the straight phase is
    on, and which takes `toggle` of charge at every toggle."""
    time = np.linspace(0, stop, int(round(stop / 10e-12)) + 1)
    phase_time = (time - 25e-9) % 100e-9
    straight = (time > 25e-9 + gap) & (phase_time > gap) & (phase_time < 50e-9)
    phase = np.where(straight, 1.2, 0.0)
    reset = np.where(time > release, 1.2, 0.0)
    sign = np.where(phase_time < 50e-9, 1.0, -1.0)
    sign[time < 25e-9] = -1.0
    current = residual + own * sign
    charge = np.concatenate(([0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(time))))
    toggles = np.arange(25e-9, stop, 50e-9)
    charge += toggle * np.clip((time[:, None] - toggles[None, :]) / gap + 0.5, 0, 1).sum(axis=1)
    return time, phase, reset, charge


def test_chopped_offsets_known_answer_in_both_signs():
    for residual, own in ((3e-9, 120e-9), (-2e-9, -80e-9)):
        time, phase, reset, charge = chop_wave(residual, own)
        found = blocks.chopped_offsets(time, phase, reset, np.vstack((charge, 2 * charge)), 0.6)
        assert found[0] == pytest.approx([residual, 2 * residual], rel=0.01)
        assert found[1] == pytest.approx([own, 2 * own], rel=0.01)


def test_chopped_offsets_count_the_charge_of_every_toggle():
    # 100 aC at each of the window's two toggles is 2 nA over its 100 ns.
    for toggle in (100e-18, -100e-18):
        time, phase, reset, charge = chop_wave(3e-9, 120e-9, toggle=toggle)
        residual, own = blocks.chopped_offsets(time, phase, reset, charge, 0.6)
        assert residual[0] == pytest.approx(3e-9 + toggle / 50e-9, rel=0.01)
        assert own[0] == pytest.approx(120e-9, rel=0.02)


def settling(time, start, stop, current=400e-9):
    """Charge of a current that flows only from start to stop."""
    return current * np.clip(time - start, 0, stop - start)


def test_chopped_offsets_read_the_first_chop_period_after_the_release():
    # The straight phase opens the window after the later release, the crossed one after the earlier. A current
    # up to 1 ns inside the ends of the residual's window or before the own offset's halves leaves them unchanged.
    for release, stop in ((0.9e-9, 160e-9), (50.9e-9, 210e-9)):
        time, phase, reset, charge = chop_wave(3e-9, 120e-9, release=release, stop=stop)
        first = 25e-9 + 50e-9 * np.ceil((release - 25e-9) / 50e-9)
        before = charge + settling(time, 0, first - 1e-9)
        residual, own = blocks.chopped_offsets(time, phase, reset, before, 0.6)
        assert own[0] == pytest.approx(120e-9, rel=0.01)
        late = before + settling(time, first, first + 24e-9) + settling(time, first + 126e-9, stop)
        residual, own = blocks.chopped_offsets(time, phase, reset, late, 0.6)
        assert residual[0] == pytest.approx(3e-9, rel=0.01)


def test_chopped_offsets_refuse_short_or_garbled_traces():
    time, phase, reset, charge = chop_wave(1e-9, 50e-9)
    short = time < 140e-9
    with pytest.raises(TraceError):
        blocks.chopped_offsets(time[short], phase[short], reset[short], charge[short], 0.6)
    with pytest.raises(TraceError):
        blocks.chopped_offsets(time, phase, np.zeros_like(time), charge, 0.6)
    with pytest.raises(TraceError):
        blocks.chopped_offsets(time, phase, reset, charge[:-5], 0.6)
    broken = charge.copy()
    broken[1000] = np.nan
    with pytest.raises(TraceError):
        blocks.chopped_offsets(time, phase, reset, broken, 0.6)


def test_vote_gap_known_answers_in_both_orders():
    early = [0, 0, 1, -1, 0, 1, -1, 1]
    late = [0, 0, 0, 1, -1, 1, -1, 1]
    assert blocks.vote_gap(early, early) == 0
    assert blocks.vote_gap(early, late) == 1
    assert blocks.vote_gap(late, early) == 1
    assert blocks.vote_gap([1, 1, 1, 1], [-1, -1, -1, -1]) == 8
    assert blocks.vote_gap([1, 0, 1, 0, 0, 0], [1, 0, 1]) == 0


def test_vote_gap_refuses_short_or_garbled_sequences():
    with pytest.raises(TraceError):
        blocks.vote_gap([1, 0], [1, 0, 1])
    with pytest.raises(TraceError):
        blocks.vote_gap([], [])
    with pytest.raises(TraceError):
        blocks.vote_gap([2, 0, 1], [1, 0, 1])


def test_bridge_drift_splits_a_common_scale_from_each_cell_s_own_change():
    enrolled = np.random.default_rng(4).normal(0, 9e-3, 160)
    own = np.random.default_rng(5).normal(0, 1e-6, 160)
    scale, rms = blocks.bridge_drift(enrolled, enrolled * 1.008 + own)
    assert scale == pytest.approx(0.008, abs=2e-4)
    assert rms == pytest.approx(1e-6, rel=0.15)
    scale, rms = blocks.bridge_drift(enrolled, enrolled * 0.99)
    assert scale == pytest.approx(-0.01, rel=1e-9) and rms < 1e-12


def test_bridge_drift_refuses_unequal_copies():
    with pytest.raises(TraceError):
        blocks.bridge_drift(np.ones(5), np.ones(4))
    with pytest.raises(TraceError):
        blocks.bridge_drift(np.zeros(5), np.zeros(5))
