import json
from pathlib import Path

import pytest

import measure
import search

CASES = Path(__file__).parent / "cases"
CHANNEL = 2444e6


def table(ideal, step=20e6):
    """Falling band frequencies with the channel between codes ideal and ideal + 1."""
    return [CHANNEL + (ideal - code) * step + step / 3 for code in range(16)]


class Counted:
    def __init__(self, freqs):
        self.freqs = freqs
        self.calls = []

    def __call__(self, code):
        self.calls.append(code)
        return self.freqs[code]


def test_search_eight_codes_off_shows_its_whole_error():
    freqs, final, channel = search.read_bands(CASES / "search_eight_off.json")
    ideal, runs = search.bracket(lambda code: freqs[code], final, channel)
    case = json.loads((CASES / "search_eight_off.json").read_text())
    assert ideal == 9
    assert abs(final - ideal) == case["code_error"] == 8
    assert runs == 10


@pytest.mark.parametrize("ideal", [0, 7, 14])
def test_right_search_takes_two_runs(ideal):
    frequency = Counted(table(ideal))
    assert search.bracket(frequency, ideal) == (ideal, 2)
    assert sorted(frequency.calls) == [ideal, ideal + 1]


def test_one_code_high_takes_two_runs():
    frequency = Counted(table(6))
    assert search.bracket(frequency, 7) == (6, 2)
    assert sorted(frequency.calls) == [6, 7]


@pytest.mark.parametrize("start, ideal", [(2, 11), (13, 4), (0, 14), (15, 0)])
def test_walk_in_both_directions(start, ideal):
    frequency = Counted(table(ideal))
    found, runs = search.bracket(frequency, start)
    assert found == ideal
    assert runs == len(set(frequency.calls)) == abs(start - ideal) + (1 if start > ideal else 2)


def test_no_bracket_fails():
    above = [CHANNEL + 1e6] * 16
    below = [CHANNEL - 1e6] * 16
    for freqs in (above, below):
        for start in (0, 8, 15):
            with pytest.raises(measure.MeasureError):
                search.bracket(lambda code: freqs[code], start)
    with pytest.raises(measure.MeasureError):
        search.bracket(lambda code: table(5)[code], 16)


def test_garbled_or_missing_case_fails(tmp_path):
    good = json.loads((CASES / "search_eight_off.json").read_text())
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"channel_mhz": 2444, "final_code": 1, "band_mhz": [2626.0, ')
    short = tmp_path / "short.json"
    short.write_text(json.dumps(dict(good, band_mhz=good["band_mhz"][:15])))
    text = tmp_path / "text.json"
    text.write_text(json.dumps(dict(good, band_mhz=["fast"] * 16)))
    nocode = tmp_path / "nocode.json"
    nocode.write_text(json.dumps({key: value for key, value in good.items() if key != "final_code"}))
    for path in (garbled, short, text, nocode):
        with pytest.raises(measure.MeasureError):
            search.read_bands(path)
    with pytest.raises(FileNotFoundError):
        search.read_bands(tmp_path / "missing.json")


def test_channel_exactly_on_a_band_counts_as_above():
    freqs = table(5)
    freqs[5] = CHANNEL
    assert search.bracket(lambda code: freqs[code], 5) == (5, 2)
    assert search.bracket(lambda code: freqs[code], 6) == (5, 2)
