import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import admission_stimulus  # noqa: E402


def edge_of(moment):
    """Offset of a moment in ns from the nearest trig edge, and that edge's period."""
    number = round((moment - admission_stimulus.FIRST_TRIG_NS) / admission_stimulus.PERIOD_NS)
    return moment - admission_stimulus.FIRST_TRIG_NS - number * admission_stimulus.PERIOD_NS, number


def test_every_corner_near_an_edge_lies_on_the_grid():
    found = admission_stimulus.cases()
    trig, en, _ = admission_stimulus.sources(found)
    corners = [moment for moment, _ in trig[1:] + en[1:]]
    near = [edge_of(moment)[0] for moment in corners
            if admission_stimulus.GRID_START_NS <= edge_of(moment)[0] <= admission_stimulus.GRID_END_NS]
    assert len(near) > 2 * len(found)
    assert all(admission_stimulus.on_grid(offset) for offset in near)
    # the finest sweep step sits on the grid, a half step does not
    assert admission_stimulus.on_grid(-0.25)
    assert not admission_stimulus.on_grid(-0.225)


def test_grid_is_the_same_in_every_period_and_rises_in_time():
    found = admission_stimulus.cases()
    points = admission_stimulus.grid(found)
    times = [moment for moment, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    per_period = {}
    for moment in times[1:]:
        offset, number = edge_of(moment)
        per_period.setdefault(number, []).append(round(offset, 6))
    patterns = list(per_period.values())
    assert len(patterns) == len(found)
    assert all(pattern == patterns[0] for pattern in patterns)
    assert patterns[0][0] == admission_stimulus.GRID_START_NS
    assert abs(patterns[0][1] - patterns[0][0] - admission_stimulus.GRID_NS) < 1e-6
    finer = admission_stimulus.grid(found, admission_stimulus.GRID_NS / 2)
    assert len(finer) - 1 == 2 * (len(points) - 1) - len(found)
