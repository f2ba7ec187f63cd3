import pickle

import numpy as np
import pytest

from model.device import BAND_USED, CONTROL, ENABLE, RATIO, RATIO_CODES, STATUS, STATUS_BITS, Gyrex
from tests.synthetic import typical_fit

LOCKED = 1 << STATUS_BITS["locked"]


@pytest.fixture(scope="module")
def locked_state():
    chip = Gyrex(typical_fit())
    chip.write(CONTROL, ENABLE)
    assert chip.run(10e-6).locked[-1]
    return pickle.dumps(chip)


@pytest.fixture
def chip(locked_state):
    return pickle.loads(locked_state)


def assert_unchanged(chip, state):
    assert pickle.dumps(chip) == state


# refused bus operations
@pytest.mark.parametrize("address", [-1, 5, 7, 8, 11, 1 << 16, 1.0, "0", True, None])
def test_write_refuses_an_address_outside_the_map(chip, address):
    state = pickle.dumps(chip)
    with pytest.raises(ValueError, match="address"):
        chip.write(address, 0)
    assert_unchanged(chip, state)


@pytest.mark.parametrize("data", [-1, 0x10000, 0x10002, 1 << 32, 2.0, "2", True, None])
def test_write_refuses_data_outside_16_bits(chip, data):
    state = pickle.dumps(chip)
    with pytest.raises(ValueError, match="data"):
        chip.write(RATIO, data)
    assert_unchanged(chip, state)


@pytest.mark.parametrize("address", [-1, 5, 11, 2.5, "3", False, None])
def test_read_refuses_an_address_outside_the_map(chip, address):
    state = pickle.dumps(chip)
    with pytest.raises(ValueError, match="address"):
        chip.read(address)
    assert_unchanged(chip, state)


def test_refused_writes_leave_a_locked_pll_running(chip):
    # write(8, 0) would clear control through the 3-bit mask, and 0x10002 would be ratio code 2
    for address, data in ((8, 0), (CONTROL, 0x10000), (RATIO, 0x10000 | RATIO_CODES[16])):
        with pytest.raises(ValueError):
            chip.write(address, data)
    trace = chip.run(1e-6)
    assert trace.locked.all() and trace.select_vco.all() and (trace.ratio == 20).all()
    assert chip.read(CONTROL) == ENABLE
    assert chip.read(RATIO) == RATIO_CODES[20]


# accepted bus operations
def test_every_address_and_the_data_limits_are_taken(chip):
    start = chip.time_s
    values = [chip.read(address) for address in range(5)]
    assert values[CONTROL] == ENABLE and values[STATUS] & LOCKED
    assert chip.read(np.int64(BAND_USED)) == values[BAND_USED]
    chip.write(STATUS, 0)
    chip.write(STATUS, 0xFFFF)
    chip.write(CONTROL, ENABLE)
    assert chip.time_s == pytest.approx(start + 9 * chip.period_s)
    assert len(chip.trace().time_s) == 501 + 9
