"""The committed fixture is what its generator types out."""

import subprocess
import sys

from synthetic import ROOT


def test_slice_fixture_matches_its_generator():
    typed = subprocess.run([sys.executable, str(ROOT / "benches" / "slice_fixture.py")], capture_output=True,
                           text=True, check=True).stdout
    assert typed == (ROOT / "benches" / "slice_fixture.spice").read_text()
