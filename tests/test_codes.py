import pytest

from baize import codes


def test_fill_keeps_reached_bands_and_spreads_the_rest():
    assert codes.fill({1: 7, 4: 2}) == [7, 7, 5, 4, 2, 2, 2, 2]
    assert codes.fill({6: 3}) == [3] * 8


def test_fill_rounds_between_bands_in_either_order():
    # the same gap read upward and downward gives codes that mirror each other
    assert codes.fill({0: 2, 3: 7})[:4] == [2, 4, 5, 7]
    assert codes.fill({0: 7, 3: 2})[:4] == [7, 5, 4, 2]


def test_fill_without_a_reached_band_fails():
    with pytest.raises(codes.CodeError):
        codes.fill({})


class Loop:
    """A corner whose two-pole zeta at code c is zeta0*sqrt((1 + c0)/(1 + c)), since wn^2 follows 1 + code units."""

    def __init__(self, band, zeta0, code0):
        self.band, self.zeta0, self.code0 = band, zeta0, code0


def test_best_code_aims_at_zeta(monkeypatch):
    corner = Loop(band=2, zeta0=codes.ZETA, code0=4)
    monkeypatch.setattr(codes, "zeta_of", lambda result, n, code: (result.band,
                        result.zeta0 * ((1 + result.code0) / (1 + code)) ** 0.5))
    assert codes.best_code(corner, 16) == (2, 4)
    # a loop twice as damped wants four times the integral current, which the table cannot give past code 7
    assert codes.best_code(Loop(2, codes.ZETA / 2, 4), 16) == (2, codes.LEAST)
    assert codes.best_code(Loop(2, codes.ZETA * 2, 1), 16) == (2, 7)


def test_best_code_never_goes_under_the_least(monkeypatch):
    monkeypatch.setattr(codes, "zeta_of", lambda result, n, code: (0, codes.ZETA * ((1 + 0) / (1 + code)) ** 0.5))
    assert codes.best_code(object(), 16) == (0, codes.LEAST)
