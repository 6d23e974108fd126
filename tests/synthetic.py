"""Synthetic cycles of comparator 1 around full-scale cycles, shared by the tests of the
decision bench and of the memory measurement."""

import numpy as np

from aladroop.quantizer import PERIOD, edge

FULL_SCALE = 0.19
RESET_LEVEL = 0.3


def after_full_scale(levels, time, node_names, rail_left, shifts, threshold, node_residues=None):
    """Rail, reset nodes and comparator 1's decisions for levels held a cycle each. In the cycle
    after a full-scale cycle of polarity p, rail still carries rail_left[p] at the edge, each
    node in node_residues[p] lies that far from its reset level, and the comparator trips at
    threshold + shifts[p]."""
    node_residues = node_residues or {}
    rail = np.zeros_like(time)
    nodes = {name: np.full_like(time, RESET_LEVEL) for name in node_names}
    decisions = []
    for cycle, level in enumerate(levels):
        window = (time >= edge(cycle) - PERIOD / 2) & (time < edge(cycle) + PERIOD / 2)
        polarity = None
        if cycle and abs(levels[cycle - 1]) > FULL_SCALE:
            polarity = "+" if levels[cycle - 1] > 0 else "-"
        left = rail_left[polarity] if polarity else 0.0
        rail = np.where(window, level + left, rail)
        if polarity:
            for name, value in node_residues.get(polarity, {}).items():
                nodes[name] = np.where(window, RESET_LEVEL + value, nodes[name])
        shift = shifts[polarity] if polarity else 0.0
        decisions.append(int(level + left > threshold + shift))
    return rail, nodes, decisions
