# ============================================================================
# test_junction.py   Junction temperature of the self-heating crossing
# ============================================================================

import math

import pytest

import junction
from crossings import CrossingError

CONFIG = """
[[corner]]
name = "tt"
temp = 27

[[corner]]
name = "ss"
temp = 125
"""


def selfheat_run(tmp_path, text, corner="ss"):
    run = tmp_path / "ss-selfheat"
    log = run / "spec" / "selfheat" / corner / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text(text)
    (tmp_path / "crossings.toml").write_text(CONFIG)
    return run


@pytest.mark.parametrize("rise, expected", [(2.45, 127.5), (0.0, 125.0), (0.5, 125.5), (0.51, 126.0), (5.2, 130.5)])
def test_rounded_up_to_half_a_degree(rise, expected):
    assert junction.junction_temperature(125.0, rise) == expected


@pytest.mark.parametrize("rise", [-0.1, math.nan, math.inf])
def test_refuses_a_bad_rise(rise):
    with pytest.raises(CrossingError):
        junction.junction_temperature(125.0, rise)


def test_reads_the_printed_rise(tmp_path, monkeypatch, capsys):
    run = selfheat_run(tmp_path, "pair_rise_k = 2.44\ntail_rise_k = 2.45\nrise_max_k = 2.4523\n")
    monkeypatch.chdir(tmp_path)
    assert junction.main([str(run), "--config", "crossings.toml"]) == 0
    assert capsys.readouterr().out == "127.5\n"
    assert junction.main([str(run), "--config", "crossings.toml", "--corner", "tt"]) == 1


def test_uses_the_corner_temperature(tmp_path, monkeypatch, capsys):
    run = selfheat_run(tmp_path, "rise_max_k = 3.1\n", corner="tt")
    monkeypatch.chdir(tmp_path)
    assert junction.main([str(run), "--config", "crossings.toml", "--corner", "tt"]) == 0
    assert capsys.readouterr().out == "30.5\n"


@pytest.mark.parametrize("text", ["pair_rise_k = 2.44\n", "rise_max_k = \n", "rise_max_k = nan\n",
                                  "rise_max_k = 2.4\nrise_max_k = 2.5\n"])
def test_fails_without_one_readable_rise(tmp_path, monkeypatch, capsys, text):
    run = selfheat_run(tmp_path, text)
    monkeypatch.chdir(tmp_path)
    assert junction.main([str(run), "--config", "crossings.toml"]) == 1
    assert "junction.py:" in capsys.readouterr().err


def test_fails_without_the_run(tmp_path, monkeypatch, capsys):
    (tmp_path / "crossings.toml").write_text(CONFIG)
    monkeypatch.chdir(tmp_path)
    assert junction.main([str(tmp_path / "none"), "--config", "crossings.toml"]) == 1
    assert "no such file" in capsys.readouterr().err


def test_fails_without_the_corner(tmp_path, monkeypatch):
    run = selfheat_run(tmp_path, "rise_max_k = 2.45\n")
    monkeypatch.chdir(tmp_path)
    assert junction.main([str(run), "--config", "crossings.toml", "--corner", "ff"]) == 1
