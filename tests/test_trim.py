"""Trim search tests."""

import math

import pytest

from henmo.trim import search

LSB = 1.6e-3


def linear_dac(offset):
    calls = []

    def measure(code):
        assert 0 <= code <= 63
        calls.append(code)
        return offset + (code - 32) * LSB

    return measure, calls


def check_calls(calls):
    assert len(calls) <= 8
    assert len(set(calls)) == len(calls)


@pytest.mark.parametrize("offset, code", [(7.3e-3, 27), (-11.9e-3, 39)])
def test_search_trims_either_sign(offset, code):
    measure, calls = linear_dac(offset)
    result = search(measure)
    assert result.code == code
    assert not result.saturated
    assert abs(result.residual) <= LSB / 2 + 1e-12
    assert result.untrimmed == offset
    check_calls(calls)


@pytest.mark.parametrize("null", [20.2, 20.8, 40.2, 40.8, 1.2, 62.8])
def test_search_keeps_nearer_bracket_code(null):
    measure, calls = linear_dac((32 - null) * LSB)
    result = search(measure)
    assert result.code == round(null)
    assert abs(result.residual) <= LSB / 2 + 1e-12
    assert result.residual == pytest.approx((round(null) - null) * LSB, abs=1e-12)
    check_calls(calls)


def test_search_keeps_first_code_when_nearer():
    measure, calls = linear_dac(0.3e-3)
    result = search(measure)
    assert result.code == 32
    assert result.residual == pytest.approx(0.3e-3, abs=1e-15)
    assert 31 in result.measurements
    check_calls(calls)


def test_search_saturates_at_code_0():
    measure, calls = linear_dac(80e-3)
    result = search(measure)
    assert (result.code, result.saturated) == (0, True)
    assert result.residual == pytest.approx(80e-3 - 32 * LSB)
    check_calls(calls)


def test_search_saturates_at_code_63():
    measure, calls = linear_dac(-80e-3)
    result = search(measure)
    assert (result.code, result.saturated) == (63, True)
    assert result.residual == pytest.approx(-80e-3 + 31 * LSB)
    check_calls(calls)


def test_search_stops_on_exact_zero():
    measure, calls = linear_dac(0.0)
    result = search(measure)
    assert (result.code, result.residual, result.saturated) == (32, 0.0, False)
    assert calls == [32]


def test_search_rejects_nan():
    with pytest.raises(ValueError, match="finite"):
        search(lambda code: math.nan)


def test_search_rejects_non_number():
    with pytest.raises(ValueError, match="number"):
        search(lambda code: "0.1")


def test_search_propagates_measure_error():
    def measure(code):
        raise RuntimeError("simulation failed")

    with pytest.raises(RuntimeError, match="simulation failed"):
        search(measure)


def test_search_measurements_in_call_order():
    measure, calls = linear_dac(7.3e-3)
    result = search(measure)
    assert list(result.measurements) == calls
    assert result.measurements[32] == result.untrimmed


def test_search_call_budget_over_offset_sweep():
    for step in range(-1000, 1001):
        offset = step * 0.1e-3 + 0.013e-3
        measure, calls = linear_dac(offset)
        result = search(measure)
        check_calls(calls)
        assert result.untrimmed == offset
        if result.saturated:
            assert result.code in (0, 63)
        else:
            assert abs(result.residual) <= LSB / 2 + 1e-12
