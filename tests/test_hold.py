import numpy as np
import pytest

from measure.hold import settle_ns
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
