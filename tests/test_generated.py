"""The committed decks that scripts type out are what their scripts type out."""

import subprocess
import sys

import pytest

from synthetic import ROOT


@pytest.mark.parametrize("deck", ["slice_fixture", "adc_transitions"])
def test_deck_matches_its_generator(deck):
    typed = subprocess.run([sys.executable, str(ROOT / "benches" / f"{deck}.py")], capture_output=True, text=True,
                           check=True).stdout
    assert typed == (ROOT / "benches" / f"{deck}.spice").read_text()
