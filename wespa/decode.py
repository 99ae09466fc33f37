"""Decoding of captured slice words"""

import numpy as np

from wespa import measure, pam4
from wespa.d2g_table import D2G

UNIT_INTERVAL = 62.5e-12
WORD_SYMBOLS = 8


def captured_words(time, waves, supply, unit_interval=UNIT_INTERVAL):
    """Return the 24 captured bits at each rising clk_2g edge, read just before the next one."""
    edges = measure.crossings(time, waves["clk2g"] - supply / 2, rising=True)
    if edges.size < 4:
        raise measure.MeasurementError(f"clk_2g has {edges.size} rising edges")
    period = float(np.median(np.diff(edges)))
    if abs(period - WORD_SYMBOLS * unit_interval) > 0.05 * period:
        raise measure.MeasurementError(f"clk_2g period is {period * 1e12:.1f} ps, not 500 ps")
    read_at = edges[:-1] + 0.8 * period
    words = np.array([[measure.sample(time, waves[f"cap{bit}"], [t])[0] > supply / 2 for bit in range(24)]
                      for t in read_at], dtype=np.int8)
    return edges[:-1], words


def words_to_levels(words, table=D2G):
    """Turn captured words into a time-ordered level sequence through the d2g map."""
    streams = np.zeros((len(words), 3, WORD_SYMBOLS), dtype=np.int8)
    for bit, slicer, stream in table:
        streams[:, slicer, stream] = np.asarray(words)[:, bit]
    levels = pam4.thermometer_to_levels(streams[:, 0, :], streams[:, 1, :], streams[:, 2, :])
    return levels.reshape(-1)


def decisions_to_word(decisions, table=D2G):
    """Place one cycle's decisions, indexed [slicer, stream], on the 24 bits of d2g.

    Returns the word as an integer with d2g[0] in bit 0.
    """
    decisions = np.asarray(decisions)
    if decisions.shape != (3, WORD_SYMBOLS):
        raise ValueError(f"decisions have shape {decisions.shape}, not (3, {WORD_SYMBOLS})")
    word = 0
    for bit, slicer, stream in table:
        if decisions[slicer, stream]:
            word |= 1 << bit
    return word


def levels_to_decisions(levels):
    """Return the slicers' ideal decisions [slicer, symbol] for level indices (0 upper, 2 lower)."""
    levels = np.asarray(levels)
    return np.array([levels >= 3, levels >= 2, levels >= 1], dtype=np.int8)


def compare(received, capture_times, sent, start, latency=1.5e-9, unit_interval=UNIT_INTERVAL):
    """Align once by correlation and count errors over the compared symbols and the preamble.

    The sent sequence repeats with the pattern's period, so correlation gives the offset
    within a period and the expected latency picks the period.
    """
    offset, _ = measure.align(received, pam4.compared_symbols())
    expected = (capture_times[0] - start - latency) / unit_interval
    first = offset + pam4.PREAMBLE_SYMBOLS
    first += pam4.PERIOD * round((expected - first) / pam4.PERIOD)
    sent_index = first + np.arange(received.size)
    compared = (sent_index >= pam4.PREAMBLE_SYMBOLS) & (sent_index < sent.size)
    preamble = (sent_index >= pam4.PREAMBLE_SYMBOLS // 2) & (sent_index < pam4.PREAMBLE_SYMBOLS)
    checked = int(np.count_nonzero(compared))
    errors = int(np.count_nonzero(received[compared] != sent[sent_index[compared]]))
    preamble_errors = int(np.count_nonzero(received[preamble] != sent[sent_index[preamble]]))
    return errors, checked, preamble_errors, first
