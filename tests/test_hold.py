import numpy as np
import pytest

from measure.hold import droop_lsb, settle_ns
from measure.waves import WaveError

VDD = 3.3
BAND = VDD / 128


def held_read(tau, t_fall=325e-9, final=1.6):
    time = np.arange(0.0, 2.8e-6, 0.5e-9)
    cplb = np.where(time < t_fall, VDD, 0.0)
    adc = np.where(time < t_fall, 0.0, final * (1 - np.exp(-(time - t_fall) / tau)))
    return time, cplb, adc, t_fall, final


def test_exponential_settling_has_the_known_time():
    tau = 30e-9
    time, cplb, adc, t_fall, final = held_read(tau)
    expect = tau * np.log(final / BAND) * 1e9
    assert settle_ns(time, cplb, adc, VDD) == pytest.approx(expect, rel=0.01)


def test_a_late_settle_prints_more_than_one_cycle():
    time, cplb, adc, *_ = held_read(80e-9)
    assert settle_ns(time, cplb, adc, VDD) > 250


def test_the_reference_is_taken_4t_after_the_fall_not_at_the_sampling_instant():
    # a slow tail: within 0.5 LSB of the 1.5T value early, but not of the 4T value
    time, cplb, adc, t_fall, final = held_read(150e-9)
    assert settle_ns(time, cplb, adc, VDD) > 500


def test_a_rising_cplb_is_not_the_coupling_edge():
    time, cplb, adc, *_ = held_read(30e-9)
    with pytest.raises(WaveError):
        settle_ns(time, VDD - cplb, adc, VDD)


LSB = VDD / 64


def held_sense(bump, t_fall=325e-9, level=1.6, t_end=2.8e-6):
    """cplb falls at t_fall; sns sits at level, plus bump(t) from 0.5T after the fall on."""
    time = np.arange(0.0, t_end, 0.5e-9)
    cplb = np.where(time < t_fall, VDD, 0.0)
    t_ref = t_fall + 125e-9
    sns = np.where(time < t_fall, 0.0, level) + np.where(time >= t_ref, bump(time - t_ref), 0.0)
    return time, cplb, sns


def test_a_steady_ramp_reads_its_fall_over_8t():
    # falls 0.1 LSB per T: 0.8 LSB over the 8T window
    time, cplb, sns = held_sense(lambda t: -0.1 * LSB * t / 250e-9)
    assert droop_lsb(time, cplb, sns, VDD) == pytest.approx(0.8, rel=0.01)


def test_a_node_that_leaves_and_returns_reads_its_excursion():
    # rises 0.3 LSB at 1 us after the reference and is back where it started 8T later
    time, cplb, sns = held_sense(lambda t: 0.3 * LSB * np.sin(np.pi * t / 2e-6))
    assert droop_lsb(time, cplb, sns, VDD) == pytest.approx(0.3, rel=0.01)


def test_a_rise_counts_as_much_as_a_fall():
    up = held_sense(lambda t: 0.2 * LSB * t / 2e-6)
    down = held_sense(lambda t: -0.2 * LSB * t / 2e-6)
    assert droop_lsb(*up, VDD) == pytest.approx(droop_lsb(*down, VDD), rel=1e-6)
    assert droop_lsb(*up, VDD) == pytest.approx(0.2, rel=0.01)


def test_a_move_after_the_window_does_not_count():
    time, cplb, sns = held_sense(lambda t: np.where(t > 2.05e-6, 5 * LSB, 0.0))
    assert droop_lsb(time, cplb, sns, VDD) == pytest.approx(0.0, abs=1e-9)


def test_a_table_that_ends_inside_the_window_fails():
    time, cplb, sns = held_sense(lambda t: 0 * t, t_end=2.0e-6)
    with pytest.raises(WaveError):
        droop_lsb(time, cplb, sns, VDD)


def test_droop_needs_the_falling_coupling_edge():
    time, cplb, sns = held_sense(lambda t: 0 * t)
    with pytest.raises(WaveError):
        droop_lsb(time, VDD - cplb, sns, VDD)
