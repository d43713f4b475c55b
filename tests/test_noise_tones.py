import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import osc  # noqa: E402


def tones(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"inoise_(c[12])_\d+ 0 (\S+) sin\(0 (\S+) (\S+) 0 0 (\S+)\)", line)
        assert match, line
        found.setdefault(match[1], []).append((match[2], float(match[3]), float(match[4]),
                                               float(match[5])))
    return found


def test_tones_carry_the_density_over_the_band():
    density = 2e-12
    found = tones(osc.noise_tones(density))
    band = osc.NOISE_BAND[1] - osc.NOISE_BAND[0] + osc.NOISE_BIN
    # peak^2 / 2 summed over the band is density^2 times the band, one OTA into C1, two into C2
    for name, node, share in (("c1", "xtop.v2", 1.0), ("c2", "xtop.v3", 2.0)):
        assert {tone[0] for tone in found[name]} == {node}
        power = sum(amplitude ** 2 / 2 for _, amplitude, _, _ in found[name])
        assert power == pytest.approx(share * density ** 2 * band, rel=1e-3)
    frequencies = [tone[2] for tone in found["c1"]]
    assert frequencies[0] == osc.NOISE_BAND[0] and frequencies[-1] == osc.NOISE_BAND[1]
    assert np.allclose(np.diff(frequencies), osc.NOISE_BIN)


def test_tones_are_seeded_and_differ_between_nodes():
    first, second = osc.noise_tones(1e-12), osc.noise_tones(1e-12)
    assert first == second
    found = tones(first)
    phases = [[tone[3] for tone in found[name]] for name in ("c1", "c2")]
    assert phases[0] != phases[1]
    assert all(0 <= phase < 360 for phase in phases[0] + phases[1])
