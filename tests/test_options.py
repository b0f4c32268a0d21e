import argparse

import pytest

from obrail import characterise, energy, options


def test_counts_and_limits_by_hand():
    assert options.count("1") == 1
    assert options.finite("0.5") == 0.5 and options.finite("-1e-3") == -1e-3


@pytest.mark.parametrize("text", ["0", "-2", "two", "1.5"])
def test_count_below_one_or_not_whole_is_refused(text):
    with pytest.raises(argparse.ArgumentTypeError):
        options.count(text)


@pytest.mark.parametrize("text", ["nan", "inf", "-inf", "one"])
def test_limit_that_is_no_finite_number_is_refused(text):
    with pytest.raises(argparse.ArgumentTypeError):
        options.finite(text)


@pytest.mark.parametrize("words, says", [
    (["--ned-limit", "nan"], "nan is not a finite number"),
    (["--ned-limit", "inf"], "inf is not a finite number"),
    (["--jobs", "0"], "0 is less than 1"),
])
def test_energy_bench_refuses_them(words, says, capsys):
    with pytest.raises(SystemExit) as stop:
        energy.main(["cssal_buf_1", *words])
    assert stop.value.code == 2
    assert says in capsys.readouterr().err


def test_characteriser_refuses_no_jobs(capsys, tmp_path):
    with pytest.raises(SystemExit) as stop:
        characterise.main(["cssal_buf_1", "--corner", "tt", "--out", str(tmp_path), "--jobs", "0"])
    assert stop.value.code == 2
    assert "0 is less than 1" in capsys.readouterr().err
