"""Code schedule, windows and code sources of the offset run."""
import re

import numpy as np
import pytest

from benches import offset_run
from benches.simulation import LO_FREQUENCY

FIRST, STEP, WIDE = offset_run.FIRST_SEGMENT, offset_run.STEP_SEGMENT, offset_run.WIDE_SEGMENT


def lengths(codes):
    return [stop - start for _, start, stop in offset_run.schedule(codes)]


def test_segment_lengths_follow_the_step_into_them():
    assert lengths((32, 31, 0, 63)) == pytest.approx([FIRST, STEP, WIDE, WIDE])
    assert lengths((31, 32, 63, 62)) == pytest.approx([FIRST, STEP, WIDE, STEP])
    assert lengths((32, 31)) == pytest.approx([FIRST, STEP])


def test_segments_follow_each_other():
    segments = offset_run.schedule((32, 31, 0, 63))
    assert segments[0][1] == 0
    for (_, _, stop), (_, start, _) in zip(segments, segments[1:]):
        assert start == pytest.approx(stop)


def test_windows_end_each_segment_on_whole_lo_periods():
    codes = (32, 31, 0, 63)
    for (code, start, stop), (segment_code, segment_start, segment_stop) in zip(
            offset_run.windows(codes), offset_run.schedule(codes)):
        assert code == segment_code
        assert stop == pytest.approx(segment_stop)
        periods = (stop - start) * LO_FREQUENCY
        assert periods == pytest.approx(round(periods), abs=1e-6)
        assert start > segment_start + offset_run.EDGE


def bit_levels(lines, time):
    """Level of each bit source at a time, from its PWL points."""
    levels = []
    for bit in range(6):
        line = next(line for line in lines if line.startswith(f"Vd{bit} "))
        values = [float(value) for value in re.search(r"pwl\((.*)\)", line).group(1).split()]
        points = np.array(values).reshape(-1, 2)
        levels.append(float(np.interp(time, points[:, 0], points[:, 1])))
    return levels


@pytest.mark.parametrize("codes", [(32, 31, 0, 63), (63, 0, 31, 32)])
def test_code_sources_hold_each_code_in_its_window(codes):
    lines = offset_run.code_sources(codes, 1.2)
    for code, start, stop in offset_run.windows(codes):
        levels = bit_levels(lines, 0.5 * (start + stop))
        assert sum(1 << bit for bit, level in enumerate(levels) if level > 0.6) == code
        assert all(level in (0.0, 1.2) for level in levels)
