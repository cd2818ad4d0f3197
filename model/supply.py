"""Settling of a ring's supply, judged on its mean over each ring cycle."""
import numpy as np

from model import measure


def cycle_means(time, supply, edges):
    """(starts, stops, means) of the supply over each ring cycle between successive rising edges.

    The ring's own current ripple on the supply is about twice the 0.05% band that the count needs, so the
    supply is judged on whole cycles of the ring it feeds, which the ripple averages out of.
    """
    time, supply = measure._trace(time, supply)
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges >= time[0]) & (edges <= time[-1])]
    if edges.size < 2:
        raise ValueError('fewer than two ring edges on the supply trace')
    cumulative = np.concatenate([[0.0], np.cumsum(np.diff(time) * (supply[1:] + supply[:-1]) / 2)])
    area = np.interp(edges, time, cumulative)
    return edges[:-1], edges[1:], np.diff(area) / np.diff(edges)


def settle_instant(time, supply, edges, tolerance, tail_start):
    """(instant, final) of a supply that enters and stays within tolerance of its final mean.

    final is the mean over the cycles that start at or after tail_start, and instant is the start of the first
    cycle from which every cycle mean lies within tolerance of it. The tail must itself be still: its later
    half may differ from its earlier half by at most half the tolerance.
    """
    if not tolerance > 0:
        raise ValueError('tolerance must be positive')
    starts, stops, means = cycle_means(time, supply, edges)
    tail = starts >= tail_start
    if np.count_nonzero(tail) < 2:
        raise ValueError(f'fewer than two ring cycles after {tail_start:.4e} s to take the final supply from')
    weights = stops[tail] - starts[tail]
    final = float(np.average(means[tail], weights=weights))
    half = np.count_nonzero(tail) // 2
    early, late = means[tail][:half], means[tail][half:]
    moving = np.average(late, weights=weights[half:]) / np.average(early, weights=weights[:half]) - 1
    if abs(moving) > tolerance / 2:
        raise ValueError(f'supply still moves by {100 * moving:+.4f}% within its last cycles')
    outside = np.nonzero(np.abs(means / final - 1) > tolerance)[0]
    instant = starts[0] if outside.size == 0 else stops[outside[-1]]
    return float(instant), final
