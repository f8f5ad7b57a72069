# ============================================================================
# test_ds_benefit.py   probes and V_SG of the PMOS comparison bench
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from laor.ds_benefit import add_probes, source_gate_mv  # noqa: E402

BODY = """.param pin_dbm = -30
.control
save v(rfout)
tran 5p 400n 0 5p
write twotone.raw v(rfout)
.endc
.end
"""

F_LOW  = 910e6
F_HIGH = 920e6


# ============================================================================
# Probes
# ============================================================================

def test_probes_join_save_and_write():
    out = add_probes(BODY, ["v(a)", "v(b.c)"])
    assert "save v(rfout) v(a) v(b.c)\n" in out
    assert "write twotone.raw v(rfout) v(a) v(b.c)\n" in out
    assert out.count("v(a)") == 2
    assert len(out.splitlines()) == len(BODY.splitlines())


@pytest.mark.parametrize("body", [BODY.replace("save v(rfout)\n", ""),
                                  BODY.replace("write twotone.raw", "write other.raw"),
                                  BODY + "save v(x)\n"])
def test_probes_refuse_missing_or_doubled_lines(body):
    with pytest.raises(ValueError, match="expected exactly one"):
        add_probes(body, ["v(a)"])


# ============================================================================
# Source-gate amplitude
# ============================================================================

def record(source_mv, gate_mv):
    time = np.linspace(0.0, 400e-9, 160001)
    wave = lambda mv: 1e-3 * mv * (np.cos(2 * np.pi * F_LOW * time)
                                   + 0.5 * np.cos(2 * np.pi * F_HIGH * time))
    return time, 1.2 + wave(source_mv), 0.7 + wave(gate_mv)


def test_source_gate_is_difference_of_larger_tone():
    # Source 50 mV and gate 10 mV in phase: 40 mV on the lower tone, 20 on
    # the upper; a sum would read 60.
    assert source_gate_mv(*record(50.0, 10.0)) == pytest.approx(40.0, rel=1e-3)


def test_source_gate_refuses_garbled_record():
    time, source, gate = record(50.0, 10.0)
    gate[1000] = np.inf
    with pytest.raises(ValueError, match="non-finite"):
        source_gate_mv(time, source, gate)
