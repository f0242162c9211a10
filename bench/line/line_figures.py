"""Delay-line figures from tap and phase edges"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

STAGES = 16
TAPS = STAGES + 2


def preceding(launch, arrive, name):
    """Latest launch edge before each arrive edge, and the delay between them"""
    launch = measure.as_edges(launch, f"{name} launch edges")
    arrive = measure.as_edges(arrive, f"{name} arrive edges")
    if arrive.size == 0:
        raise MeasureError(f"{name}: no arrive edge")
    index = np.searchsorted(launch, arrive, side="left") - 1
    if np.any(index < 0):
        raise MeasureError(f"{name}: an arrive edge comes before every launch edge")
    return arrive - launch[index]


def rise_fall(rises, falls, arrive_rises=None, arrive_falls=None):
    """Mean rising-output minus mean falling-output delay over stages 1 to 16"""
    arrive_rises = rises if arrive_rises is None else arrive_rises
    arrive_falls = falls if arrive_falls is None else arrive_falls
    for edges in (rises, falls, arrive_rises, arrive_falls):
        if len(edges) != TAPS:
            raise MeasureError(f"need rising and falling edges of {TAPS} taps")
    rising = []
    falling = []
    for stage in range(1, STAGES + 1):
        rising.append(np.mean(preceding(falls[stage - 1], arrive_rises[stage], f"stage {stage} rise")))
        falling.append(np.mean(preceding(rises[stage - 1], arrive_falls[stage], f"stage {stage} fall")))
    return float(np.mean(rising) - np.mean(falling))


def buffer_forms(tap_rises, tap_falls, phase_rises):
    """Non-inverting minus inverting buffer delay to a rising phase, taps 1 to 16"""
    if len(tap_rises) != TAPS or len(tap_falls) != TAPS:
        raise MeasureError(f"need rising and falling edges of {TAPS} taps")
    if len(phase_rises) != TAPS:
        raise MeasureError(f"need rising edges of {TAPS} buffer outputs")
    even = []
    odd = []
    for tap in range(1, STAGES + 1):
        if tap % 2:
            odd.append(np.mean(preceding(tap_falls[tap], phase_rises[tap], f"buffer {tap}")))
        else:
            even.append(np.mean(preceding(tap_rises[tap], phase_rises[tap], f"buffer {tap}")))
    return float(np.mean(even) - np.mean(odd))


def worst_spacing(phase_edges, period):
    """Worst adjacent spacing error of ph[0..15], its pair (0 is ph[0] to ph[1]) and its sign"""
    errors = measure.spacing_errors(phase_edges, period)
    magnitude = np.abs(errors)
    cycle, pair = np.unravel_index(int(np.argmax(magnitude)), magnitude.shape)
    return float(magnitude[cycle, pair]), int(pair), float(errors[cycle, pair])


def alternation(errors):
    """Half the mean odd-to-even minus even-to-odd spacing, leaving out the two pairs that meet ph[0]"""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 2 or errors.shape[1] != STAGES or errors.shape[0] == 0:
        raise MeasureError(f"spacing errors must be cycles by {STAGES} pairs")
    odd_to_even = errors[:, 1:STAGES - 1:2]
    even_to_odd = errors[:, 2:STAGES - 1:2]
    return float((np.mean(odd_to_even) - np.mean(even_to_odd)) / 2)
