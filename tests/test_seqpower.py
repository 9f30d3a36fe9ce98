# ------------------------------------------------------------------------------
# test_seqpower.py  RTL reference and output comparison of make seqpower
# ------------------------------------------------------------------------------
import sys

import numpy as np
import pytest

from bucina import wake
from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import seqpower                                                        # noqa: E402

ENS_TIME = 60e-9


def samples():
    first = wake.first_edge_after(ENS_TIME)
    return np.array([wake.clock_edge(first + cycle + 1) - seqpower.SAMPLE_LEAD
                     for cycle in range(seqpower.CYCLES)])


# ------------------------------------------------------------------------------
# RTL reference
# ------------------------------------------------------------------------------
def test_rtl_reference_wakes_in_the_planned_cycles(tmp_path):
    words = seqpower.reference_words(tmp_path, ENS_TIME, samples())
    qon = np.nonzero(words["QON"])[0]
    ready = np.nonzero(words["READY"])[0]
    assert qon[0] == wake.RELEASE_EDGES + wake.SETTLE_CYCLES - 1
    assert ready[0] == qon[0] + seqpower.TRIM
    assert words["QCODE"][-1] == seqpower.TRIM
    assert words["BANK"][qon[0]] == seqpower.BANK


def test_reference_bench_is_in_time_order():
    text = seqpower.reference_bench(ENS_TIME, samples())
    delays = [float(line.split()[0][1:]) for line in text.splitlines() if line.strip().startswith("#")]
    assert min(delays) >= 0
    assert text.count("SAMPLE") == seqpower.CYCLES


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------
def test_each_differing_bit_counts_once():
    rtl = {"QON": np.array([0, 1]), "QCODE": np.array([0, 5]), "BANK": np.array([26, 26]),
           "READY": np.array([0, 1])}
    cells = dict(rtl, QCODE=np.array([0, 6]), READY=np.array([1, 1]))
    assert seqpower.mismatches(cells, rtl) == 3


def test_cell_words_read_each_bit_at_half_supply():
    time = np.array([0.0, 1e-9])
    table = {"time": time}
    for name in wake.SEQUENCER_OUTPUTS:
        table[f"v({name})"] = np.array([0.0, 0.0])
    table["v(qcode2)"] = np.array([0.0, 1.2])
    table["v(bank4)"] = np.array([0.7, 0.7])
    words = seqpower.cell_words(table, np.array([0.0, 1e-9]), 0.6)
    assert list(words["QCODE"]) == [0, 4]
    assert list(words["BANK"]) == [16, 16]
