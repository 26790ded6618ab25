import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import spicerun  # noqa: E402

DECK = "* deck\n.param icp=50u step=2e-09 n=20\n.param tail=1\nv1 a 0 {tail}\n"


def test_defaults_replaced_in_place():
    text = spicerun.with_params(DECK, step=4e-9, n=22, tail=0.5)
    assert ".param icp=50u step=4e-09 n=22\n" in text
    assert ".param tail=0.5\n" in text
    assert "v1 a 0 {tail}" in text


def test_missing_parameter_raises():
    with pytest.raises(spicerun.SpiceError, match="no .param kick"):
        spicerun.with_params(DECK, kick=1.0)
