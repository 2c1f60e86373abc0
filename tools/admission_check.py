#!/usr/bin/env python3
"""Windows opened by each trig edge of the trigger admission bench, against a window with en settled."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import WaveformError, column, crossings, read_table  # noqa: E402

# en must not turn within this span of a reference window's trig edge
QUIET_S = 20e-9
# en high (or low) this long on both sides of an edge means the edge must open (or not)
SETTLED_S = 0.5e-9
# an arming edge further than this from the reference delay belongs to no trig edge
MATCH_S = 1e-9
# en turning this close to an edge is printed beside it
NEAR_S = 5e-9


def windows(time, trig, en, cathode, vdd, vddh):
    """Per trig edge: (edge, en turn nearest to it or None, en state, arming delay or None, whether
    it is a settled window after an idle period), the arming edges that follow no trig edge, the
    reference delay and the reference windows' delays."""
    edges = crossings(time, trig, vdd / 2)
    if len(edges) < 3:
        raise WaveformError(f"{len(edges)} trig edges, too few to judge")
    arms = crossings(time, cathode, vddh / 2)
    turns = ([(moment, 1) for moment in crossings(time, en, vdd / 2)]
             + [(moment, 0) for moment in crossings(time, en, vdd / 2, rising=False)])
    turns.sort()

    def level(moment):
        before = [rising for turn, rising in turns if turn <= moment]
        if before:
            return before[-1]
        return int(en[0] > vdd / 2)

    def turned(first, last):
        return any(first <= turn <= last for turn, _ in turns)

    ends = edges[1:] + [time[-1]]
    first_arms = []
    for edge, end in zip(edges, ends):
        inside = [arm for arm in arms if edge <= arm < end]
        first_arms.append(inside[0] - edge if inside else None)

    # Only a settled window that follows a window is a reference. The first window after an idle
    # period is slower or faster by tens of ps, and the bench orders its cases so that each one
    # that may open follows a window.
    settled = [delay is not None and level(edge) == 1 and not turned(edge - QUIET_S, edge + QUIET_S)
               for edge, delay in zip(edges, first_arms)]
    references = [delay for number, delay in enumerate(first_arms)
                  if settled[number] and number > 0 and first_arms[number - 1] is not None]
    # the run's first window follows the operating point, which counts as idle
    idle = [settled[number] and (number == 0 or first_arms[number - 1] is None) for number in range(len(edges))]
    if len(references) < 2:
        raise WaveformError(f"{len(references)} reference windows with en settled, at least 2 needed")
    reference = sum(references) / len(references)

    found = []
    claimed = set()
    for number, (edge, end) in enumerate(zip(edges, ends)):
        matched = [arm for arm in arms if edge <= arm < end and abs(arm - edge - reference) <= MATCH_S]
        delay = matched[0] - edge if matched else None
        if matched:
            claimed.add(matched[0])
        near = [(turn, rising) for turn, rising in turns if abs(turn - edge) <= NEAR_S]
        nearest = min(near, key=lambda item: abs(item[0] - edge)) if near else None
        if turned(edge - SETTLED_S, edge + SETTLED_S):
            state = "turning"
        else:
            state = "high" if level(edge) else "low"
        found.append((edge, nearest, state, delay, idle[number]))
    stray = [arm for arm in arms if arm not in claimed]
    return found, stray, reference, references


def figures(found, stray, reference, references):
    """Figures of a run. Windows after idle are left out of the worst deviation and given apart."""
    deviations = [delay - reference for _, _, _, delay, idle in found if delay is not None and not idle]
    after_idle = [delay for _, _, _, delay, idle in found if idle]
    worst = max(deviations, key=abs)
    result = {
        "reference_delay_ns": reference * 1e9,
        "reference_spread_ps": (max(references) - min(references)) * 1e12,
        "trig_edges": len(found),
        "windows": len(deviations),
        "worst_deviation_ps": abs(worst) * 1e12,
        "worst_deviation_signed_ps": worst * 1e12,
        "windows_without_trig": len(stray),
        "missed_triggers": sum(1 for _, _, state, delay, _ in found if state == "high" and delay is None),
        "opened_with_en_low": sum(1 for _, _, state, delay, _ in found if state == "low" and delay is not None),
    }
    if after_idle:
        result["first_after_idle_ps"] = max((delay - reference for delay in after_idle), key=abs) * 1e12
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddh = float(os.environ["SIGNOFF_VDDH"])
        table = read_table(folder / "admission.txt")
        found, stray, reference, references = windows(
            column(table, "time"), column(table, "trig"), column(table, "en"), column(table, "c7"), vdd, vddh)
    except (KeyError, ValueError, WaveformError) as error:
        print(f"Error: {error}")
        return 1

    for number, (edge, nearest, state, delay, idle) in enumerate(found):
        turn = "en steady" if nearest is None else (
            f"en {'rises' if nearest[1] else 'falls'} at {(nearest[0] - edge) * 1e12:+.0f} ps")
        opened = "no window" if delay is None else f"armed {delay * 1e9:.4f} ns, {(delay - reference) * 1e12:+.1f} ps"
        if idle:
            opened += ", first after idle"
        print(f"# period {number}: trig at {edge * 1e9:.3f} ns, {turn}, en {state}, {opened}")
    for arm in stray:
        print(f"# window with no trig edge: armed at {arm * 1e9:.3f} ns")
    for name, value in figures(found, stray, reference, references).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
