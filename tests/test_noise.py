import math
import types

import numpy as np
import pytest

from baize import noise, wave


def second_order(frequency, fn, zeta):
    s = 2j * np.pi * frequency
    wn = 2 * np.pi * fn
    return (2 * zeta * wn * s + wn ** 2) / (s ** 2 + 2 * zeta * wn * s + wn ** 2)


def reference_transfers(fn=7.1e6, zeta=0.95, per_decade=50):
    frequency = np.geomspace(1e3, 1e9, 6 * per_decade + 1)
    closed = second_order(frequency, fn, zeta)
    zero = np.zeros_like(frequency)
    return noise.Transfers(frequency, closed, 1 - closed, zero, zero)


# integrated jitter

def test_reference_floor_through_type_two_loop():
    # A white floor L0 at the 400 MHz reference is S = 2*10^(L0/10) rad^2/Hz, N^2 times that at the output, shaped
    # by |H|^2 of the second-order type-II loop. Over all frequencies
    #     integral |H(j 2 pi f)|^2 df = wn (1 + 4 zeta^2) / (8 zeta),
    # and the band 10 kHz to 200 MHz leaves out about f1 below and (2 zeta fn)^2 / f2 above, so
    #     sigma_t = sqrt(2*10^(L0/10) * N^2 * (wn (1 + 4 zeta^2)/(8 zeta) - f1 - (2 zeta fn)^2/f2)) / (2 pi N f_ref).
    # With fn = 7.1 MHz and zeta = 0.95 at N = 16 this is about 0.09 ps.
    fn, zeta = 7.1e6, 0.95
    f1, f2 = noise.BAND
    bandwidth = 2 * np.pi * fn * (1 + 4 * zeta ** 2) / (8 * zeta) - f1 - (2 * zeta * fn) ** 2 / f2
    expected = math.sqrt(2 * 10 ** (-150 / 10) * 16 ** 2 * bandwidth) / (2 * np.pi * 16 * 400e6)

    found = noise.budget(reference_transfers(fn, zeta), reference=noise.Reference(-150.0))
    assert found["reference"] == pytest.approx(expected, rel=0.01)
    assert found["reference"] * 1e12 == pytest.approx(0.09, abs=0.005)
    assert found["total"] == found["reference"]


def test_reference_floor_is_the_users():
    transfers = reference_transfers()
    quiet = noise.budget(transfers, reference=noise.Reference(-150.0))["reference"]
    loud = noise.budget(transfers, reference=noise.Reference(-144.0))["reference"]
    assert loud / quiet == pytest.approx(10 ** (6 / 20), rel=1e-6)


def test_sources_add_in_power():
    transfers = reference_transfers()
    edges = noise.EdgeNoise(white=2 * (300e-15) ** 2 / 400e6, flicker=0.0, reset_pulse=50e-12)
    found = noise.budget(transfers, edges=edges, reference=noise.Reference())
    assert found["total"] == pytest.approx(math.hypot(found["divider_pfd"], found["reference"]), rel=1e-12)
    # white edge noise of 300 fs a comparison comes out as 300 fs times sqrt(2 B / f_ref)
    fn, zeta = 7.1e6, 0.95
    bandwidth = 2 * np.pi * fn * (1 + 4 * zeta ** 2) / (8 * zeta) - 10e3 - (2 * zeta * fn) ** 2 / 200e6
    assert found["divider_pfd"] == pytest.approx(300e-15 * math.sqrt(2 * bandwidth / 400e6), rel=0.01)


def test_example_loop_without_third_pole_is_second_order():
    parameters = noise.LoopParameters(i_int=47e-6, i_prop=205e-6, r_vbp=800.0, c_vbp=0.0, c1=30e-12, kc=-27.5e9, kp=-10.8e9)
    frequency = np.geomspace(1e4, 1e9, 200)
    transfers = noise.example_transfers(frequency, parameters)
    expected = second_order(frequency, parameters.omega_n / (2 * np.pi), parameters.zeta)
    assert np.allclose(transfers.closed, expected, rtol=1e-9)
    assert np.allclose(transfers.ring, 1 - expected, rtol=1e-9, atol=1e-12)
    assert parameters.omega_n / (2 * np.pi) == pytest.approx(8.26e6, rel=0.01)
    assert parameters.zeta == pytest.approx(1.07, rel=0.01)


def test_example_vctrl_transfer_low_frequency():
    # Far inside the loop a current into vctrl is cancelled by the integral pump: theta = 2 pi N i / I_int.
    frequency = np.array([1e3, 1e4])
    transfers = noise.example_transfers(frequency, noise.EXAMPLE_LOOP)
    assert np.abs(transfers.vctrl[0]) == pytest.approx(2 * np.pi * 16 / 47e-6, rel=0.01)


# impulse sensitivity

def kicked_sine(steps, frequency=6.4e9, points=400):
    period = 1 / frequency
    starts = [noise.FIRST_KICK + index * (noise.KICK_CYCLES + 0.3 * index + 0.17) * period for index in range(len(steps))]
    kicks = [noise.Kick("out", 1e-16, start) for start in starts]
    time = np.arange(0, starts[-1] + 6 * period, period / points)
    phase = np.zeros_like(time)
    for kick, step in zip(kicks, steps):
        # the step builds up over half a cycle after the kick, as the ring's does
        phase += step * 0.5 * (1 + np.tanh((time - kick.middle - 0.25 * period) / (0.05 * period)))
    quiet = np.sin(2 * np.pi * frequency * time)
    kicked = np.sin(2 * np.pi * frequency * time + phase)
    return time, kicked, quiet, kicks, period


def test_phase_steps_of_a_kicked_sine():
    steps = [0.05, -0.03, 0.08, -0.06, 0.002]
    time, kicked, quiet, kicks, period = kicked_sine(steps)
    phases, found, spread = noise.phase_steps(time, kicked, quiet, kicks, period)
    assert found == pytest.approx(steps, abs=2e-5)
    # each kick's phase is read on the kicked oscillator, which carries the steps before it
    carried = np.concatenate([[0.0], np.cumsum(steps)[:-1]])
    expected = [2 * np.pi * ((kick.middle / period) % 1) + step for kick, step in zip(kicks, carried)]
    assert phases == pytest.approx(expected, abs=1e-3)
    assert spread < 1e-4


def test_phase_steps_sign():
    time, kicked, quiet, kicks, period = kicked_sine([0.05, 0.05])
    assert np.all(noise.phase_steps(time, kicked, quiet, kicks, period)[1] > 0)
    assert np.all(noise.phase_steps(time, quiet, kicked, kicks, period)[1] < 0)


def test_phase_steps_need_an_oscillation():
    time, kicked, quiet, kicks, period = kicked_sine([0.05, 0.05])
    with pytest.raises(noise.NoiseError):
        noise.phase_steps(time, np.zeros_like(time) + 0.1, quiet, kicks, period)
    with pytest.raises(noise.NoiseError):
        noise.phase_steps(time, kicked, quiet, kicks[::-1], period)


def test_isf_fit():
    phase = 2 * np.pi * np.arange(16) / 16 + 0.1
    gamma = 0.1 + 0.8 * np.cos(phase) + 0.2 * np.sin(2 * phase)
    isf = noise.Isf.fit(phase, gamma / 1e-14, harmonics=3, q_max=1e-14)
    assert isf.gamma_dc == pytest.approx(0.1, rel=1e-9)
    assert isf.gamma_rms == pytest.approx(math.sqrt(0.01 + (0.64 + 0.04) / 2), rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.Isf.fit(phase[:6], gamma[:6], harmonics=3)


def test_linearity_of_two_kick_sizes():
    # each larger kick repeats the one before it, 0.03 rad later in the cycle, and reads 10% low
    phase = np.repeat(2 * np.pi * np.arange(8) / 8, 2) + np.tile([0.0, 0.03], 8)
    charges = np.tile([1e-16, 2e-16], 8)
    sensitivity = np.cos(phase) * np.where(charges > 1e-16, 0.9, 1.0)
    isf = noise.Isf.fit(phase, np.cos(phase), 2)
    assert noise.linearity(phase, sensitivity, charges, isf) == pytest.approx(-0.1, abs=1e-3)
    assert noise.linearity(phase, np.cos(phase), charges, isf) == pytest.approx(0.0, abs=1e-3)
    with pytest.raises(noise.NoiseError):
        noise.linearity(phase, sensitivity, np.full(16, 1e-16), isf)


def test_linearity_across_the_cycle_end():
    # the last repeat, 0.04 rad on, lands past 2 pi and reads its phase near zero
    phase = np.repeat(2 * np.pi * np.arange(8) / 8 + 0.75, 2) + np.tile([0.0, 0.04], 8)
    charges = np.tile([1e-16, 2e-16], 8)
    isf = noise.Isf.fit(phase, np.cos(phase), 2)
    wrapped = np.mod(phase, 2 * np.pi)
    assert wrapped[15] < wrapped[14]
    sensitivity = np.cos(phase) * np.where(charges > 1e-16, 1.1, 1.0)
    assert noise.linearity(wrapped, sensitivity, charges, isf) == pytest.approx(0.1, abs=2e-3)
    assert noise.linearity(wrapped, np.cos(phase), charges, isf) == pytest.approx(0.0, abs=2e-3)


def settling_ring(change, tau, period=156e-12, stop=40e-9):
    """Rising edges of a ring whose period starts change away from its last one and settles with tau."""
    rises = [0.0]
    while rises[-1] < stop:
        rises.append(rises[-1] + period * (1 + change * np.exp(-rises[-1] / tau)))
    return np.array(rises)


def test_period_change_over_a_reading():
    period = 156e-12
    rises = 5e-9 + period * np.arange(19)
    found, change = noise.period_change(rises)
    assert found == pytest.approx(period, rel=1e-12) and change == pytest.approx(0.0, abs=1e-12)
    drifting = 5e-9 + np.cumsum(np.linspace(period, 1.002 * period, 19))
    assert noise.period_change(drifting)[1] == pytest.approx(0.001, rel=0.05)
    assert noise.period_change(drifting[::-1][0] - (drifting - drifting[0])[::-1])[1] == pytest.approx(-0.001, rel=0.05)
    with pytest.raises(noise.NoiseError, match="does not oscillate"):
        noise.period_change(rises[:5])


def test_a_settled_ring_is_kicked_at_once():
    rises = settling_ring(0.05, 0.5e-9)
    first, period, waited = noise.settled_start(rises, 40e-9)
    assert (first, waited) == (noise.FIRST_KICK, 0)
    assert period == pytest.approx(156e-12, rel=1e-6)


@pytest.mark.parametrize("change, tau, waited", [(0.05, 2e-9, 16), (0.05, 3e-9, 32), (-0.05, 3e-9, 32), (0.05, 4e-9, 48)])
def test_a_ring_still_settling_is_kicked_whole_periods_later(change, tau, waited):
    rises = settling_ring(change, tau)
    first, period, found = noise.settled_start(rises, 40e-9)
    assert found == waited
    # whole periods of the ring as its first reading found it
    assert first == pytest.approx(noise.FIRST_KICK + waited * 156e-12, rel=5e-3)
    assert first > noise.FIRST_KICK + (waited - 1) * 156e-12
    assert period == pytest.approx(156e-12, rel=2e-4)
    assert abs(noise.period_change(noise.reading(rises, first))[1]) <= noise.STEADY


def test_a_ring_that_never_settles_fails():
    with pytest.raises(noise.NoiseError, match="still moves"):
        noise.settled_start(settling_ring(0.05, 30e-9, stop=60e-9), 60e-9)
    # a run too short for the wait cannot stand in for it
    with pytest.raises(noise.NoiseError, match="stops at"):
        noise.settled_start(settling_ring(0.05, 4e-9, stop=12e-9), 12e-9)


def test_isf_slope():
    isf = noise.Isf(np.array([0.1, 0.8, 0.0, 0.0, 0.2]), 1.0)
    phase = np.linspace(0, 2 * np.pi, 9)
    assert isf.slope(phase) == pytest.approx(-0.8 * np.sin(phase) + 0.4 * np.cos(2 * phase), abs=1e-12)


def test_schedule_repeats_and_spreads():
    kicks = noise.schedule(1 / 6.4e9)
    out = [kick for kick in kicks if kick.node == "out"]
    assert len(kicks) == 36 and len(out) == 20
    assert [kick.charge for kick in out[:3]] == [0.25e-15, 0.5e-15, 0.25e-15]
    assert (out[1].start - out[0].start) * 6.4e9 == pytest.approx(4.0)
    single = np.array([kick.start for kick in out if kick.charge < 0.3e-15]) * 6.4e9
    assert noise.largest_gap(2 * np.pi * single) == pytest.approx(2 * np.pi / 16, rel=1e-6)


# ring phase noise

def test_hajimiri_white_region():
    # L = Gamma_rms^2 S / (2 q_max^2 (2 pi f)^2) = 0.25 * 1e-23 / (2 * 1e-28 * (2 pi 1e6)^2), -95.0 dBc/Hz
    assert noise.hajimiri_white(0.5, 1e-23, 1e-14, 1e6) == pytest.approx(-95.0, abs=0.02)


def test_cyclostationary_weighting_matches_hajimiri():
    phase = 2 * np.pi * np.arange(32) / 32
    q_max, rms = 1e-14, 0.5
    sensitivity = rms * math.sqrt(2) * np.cos(phase) / q_max
    white, flicker = noise.weighted(sensitivity, np.full(32, 1e-23), np.zeros(32))
    assert flicker == 0
    assert noise.RingNoise(6.4e9, white, 0.0).l_dbc(1e6) == pytest.approx(noise.hajimiri_white(rms, 1e-23, q_max, 1e6), abs=1e-9)
    four = noise.weighted(sensitivity, np.full(32, 1e-23), np.zeros(32), copies=4)[0]
    assert 10 * math.log10(four / white) == pytest.approx(6.02, abs=0.01)


def test_flicker_corner_from_gamma_dc():
    # Hajimiri: the 1/f^3 corner is the device corner times (Gamma_dc / Gamma_rms)^2.
    phase = 2 * np.pi * np.arange(32) / 32
    gamma = 0.1 + 0.8 * np.cos(phase)
    white, flicker = noise.weighted(gamma / 1e-14, np.full(32, 1e-23), np.full(32, 1e-23 * 1e6))
    ring = noise.RingNoise(6.4e9, white, flicker)
    assert ring.corner == pytest.approx(1e6 * 0.1 ** 2 / (0.01 + 0.32), rel=1e-9)


def test_noise_modulation_weights_the_isf():
    # noise only in the half cycle where the ISF is positive gives a flicker term; spread evenly it gives none
    phase = 2 * np.pi * np.arange(32) / 32
    gamma = np.cos(phase)
    half = np.where(gamma > 0, 1e-17, 0.0)
    assert noise.weighted(gamma, half, half)[1] > 0
    assert noise.weighted(gamma, np.full(32, 1e-17), np.full(32, 1e-17))[1] == pytest.approx(0, abs=1e-30)


# pumps, dividers and PFD

def test_duty_weighting():
    frequency = np.array([1e4, 1e6, 1e8, 1e9])
    off = np.full(4, 1e-27)
    on = np.array([4e-23, 2e-23, 1e-23, 0.5e-23])
    found = noise.duty_weighted(frequency, off, on, 0.02)
    assert found[2] == pytest.approx(0.98e-27 + 0.02e-23)
    assert found[0] == pytest.approx(0.98e-27 + 0.02e-23 + 0.02 ** 2 * 3e-23)
    assert found[3] == pytest.approx(0.98e-27 + 0.02e-23)
    with pytest.raises(noise.NoiseError):
        noise.duty_weighted(frequency, off, on, 1.5)


def test_vbn_gain():
    # Kc = Kp dvbp/dvctrl + Kn dvbn/dvctrl
    assert noise.vbn_gain(-27.5e9, -10.8e9, 1.0, -0.4) == pytest.approx(41.75e9)
    with pytest.raises(noise.NoiseError):
        noise.vbn_gain(-27.5e9, -10.8e9, 1.0, 0.0)


def test_edge_jitter():
    white, flicker = noise.edge_jitter(white=1e-23, flicker=1e-17, current=50e-6, edge_time=10e-12)
    variance = 1e-23 * 10e-12 / (2 * (50e-6) ** 2)
    assert white == pytest.approx(2 * variance / 400e6)
    assert flicker == pytest.approx((10e-12 / 50e-6) ** 2 * 1e-17)
    with pytest.raises(noise.NoiseError):
        noise.edge_jitter(1e-23, 1e-17, 0.0, 10e-12)


# netlists

CELL = """* a stage for the tests
.subckt stage in out bias vdd vss
Nload1 out out mid vdd pmos_lvt l=20n nfin=2 $ stacked
+ 
Nload2 mid out vdd vdd pmos_lvt l=20n nfin=2
Npair out in tail vss nmos_lvt l=20n nfin=4
Ntail tail bias vss vss nmos_lvt l=20n nfin=8
Cw_mid mid vss {cwire}
.ends stage
"""


def test_subckt_and_branches():
    ports, elements = noise.subckt(CELL, "stage")
    assert ports == ["in", "out", "bias", "vdd", "vss"]
    assert [element.name for element in elements] == ["Nload1", "Nload2", "Npair", "Ntail", "Cw_mid"]
    groups = {ends: sorted(device.name for device in members)
              for members, ends in noise.branches(elements, ("in", "out", "bias", "vdd", "vss", "tail"))}
    assert groups == {frozenset({"out", "vdd"}): ["Nload1", "Nload2"], frozenset({"out", "tail"}): ["Npair"],
                      frozenset({"tail", "vss"}): ["Ntail"]}
    lines = noise.flatten(elements, "s0", {"out": "hold_out", "vdd": "vdd", "vss": "0"}, {("Nload1", 0): "probe"})
    assert lines[0] == "Nload1_s0 probe hold_out s0_mid vdd pmos_lvt l=20n nfin=2"
    assert lines[-1] == "Cw_mid_s0 s0_mid 0 {cwire}"


def test_subckt_missing_or_garbled():
    with pytest.raises(noise.NoiseError):
        noise.subckt(CELL, "pump")
    with pytest.raises(noise.NoiseError):
        noise.subckt(CELL.replace(".ends stage", ""), "stage")
    with pytest.raises(noise.NoiseError):
        noise.subckt(CELL.replace("Ntail tail bias vss vss", "Ntail tail"), "stage")


def test_instance_and_code():
    ports = ["up", "code0", "code1", "code2", "vss"]
    nets = {"up": "up", "vss": "0"} | noise.code_nets(ports, 3)
    assert noise.instance("xpump", "pump", ports, nets) == "xpump up vdd vdd 0 0 pump"
    with pytest.raises(noise.NoiseError):
        noise.code_nets(["code0", "code1"], 4)
    with pytest.raises(noise.NoiseError):
        noise.instance("xpump", "pump", ports, {"up": "up"})


# inputs

def test_read_spectrum(cases):
    frequency, density = noise.read_spectrum(cases / "noise" / "spectrum.txt")
    assert frequency.tolist() == [1e3, 1e4, 1e5, 1e6]
    assert density[1] == pytest.approx(1.186e-12)


@pytest.mark.parametrize("name", ["garbled.txt", "negative.txt", "absent.txt"])
def test_read_spectrum_fails(cases, name):
    with pytest.raises((noise.NoiseError, wave.WaveError)):
        noise.read_spectrum(cases / "noise" / name)


def test_transfers_must_cover_the_band():
    transfers = reference_transfers()
    short = noise.Transfers(*(np.asarray(value)[:250] for value in (transfers.frequency, transfers.closed, transfers.ring,
                                                                     transfers.vctrl, transfers.vbp)))
    with pytest.raises(noise.NoiseError):
        noise.budget(short, reference=noise.Reference())
    coarse = noise.Transfers(*(np.asarray(value)[::25] for value in (transfers.frequency, transfers.closed, transfers.ring,
                                                                      transfers.vctrl, transfers.vbp)))
    with pytest.raises(noise.NoiseError):
        noise.budget(coarse, reference=noise.Reference())


def test_transfers_must_be_numbers():
    transfers = reference_transfers()
    transfers.closed = transfers.closed.copy()
    transfers.closed[40] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.budget(transfers, reference=noise.Reference())
    transfers = reference_transfers()
    transfers.ring = transfers.ring[:-1]
    with pytest.raises(noise.NoiseError):
        noise.budget(transfers, reference=noise.Reference())
    with pytest.raises(noise.NoiseError):
        noise.budget(reference_transfers())


def test_chain_clock_starts_low_and_flat_and_the_run_starts_from_its_operating_point():
    from baize import corners
    pump = noise.subckt((corners.ROOT / "spice" / "pump.sp").read_text(), "pump")[0]
    divm = noise.subckt((corners.ROOT / "spice" / "divm.sp").read_text(), "divm")[0]
    where = types.SimpleNamespace(corner=types.SimpleNamespace(vdd=0.7))
    body, control, save = noise.chain_deck(where, 0.22, 2, pump, divm)
    line = next(line for line in body if line.startswith("Bclock "))
    expression = line.split("V = ", 1)[1]

    def clock(time):
        return eval(expression, {"tanh": math.tanh, "cos": math.cos, "sin": math.sin, "time": time})

    period = 1 / noise.F_OUT
    assert clock(0.0) < 0.01 * 0.7 and abs(clock(1e-13) - clock(0.0)) < 1e-4
    assert clock(period / 4) == pytest.approx(0.35, abs=1e-6)
    assert clock(period / 2) == pytest.approx(0.7, rel=1e-3)
    assert clock(3 * period / 4) == pytest.approx(0.35, abs=1e-6)
    times = np.linspace(0, period / 2, 20001)
    levels = np.array([clock(time) for time in times])
    rise = times[np.argmax(levels > 0.9 * 0.7)] - times[np.argmax(levels > 0.1 * 0.7)]
    assert rise == pytest.approx(noise.CLOCK_EDGE, rel=0.02)
    assert not any(line.startswith(".ic") for line in body)
    tran = next(line for line in control if line.startswith("tran "))
    assert "uic" not in tran
