"""Trim search deck tests"""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def mim_size(path, instance):
    """Return the w and l of one MIM instance line in a SPICE file."""
    pattern = rf"^{instance}\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$"
    found = re.findall(pattern, path.read_text(), re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise ValueError(f"{path.name} holds {len(found)} lines for {instance}")
    values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", found[0]))
    if "w" not in values or "l" not in values:
        raise ValueError(f"{path.name}: {instance} gives no w or l")
    return float(values["w"]), float(values["l"])


def test_injection_capacitor_in_the_csa():
    print("reading xcinj in the csa")
    assert mim_size(ROOT / "circuits" / "csa.spice", "xcinj") == (1.1, 1.1)


def test_injection_probe_is_released():
    # The hold capacitor must be back at its negligible value before any
    # transient of the search.
    text = (ROOT / "benches" / "trim.spice").read_text()
    raised = text.index("alter cin_hold = 1\n")
    released = text.index("alter cin_hold = 1e-21")
    first_tran = text.index("tran ")
    assert raised < released < first_tran


def test_size_reader_known_answer(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("* deck\nxcinj in test_in sky130_fd_pr__cap_mim_m3_1 w=1.1 l=2.2\n")
    assert mim_size(deck, "xcinj") == (1.1, 2.2)


def test_size_reader_rejects_missing_and_garbled(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("* deck\nxother in test_in sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1\n")
    with pytest.raises(ValueError):
        mim_size(deck, "xcinj")
    deck.write_text("* deck\nxcinj in test_in sky130_fd_pr__cap_mim_m3_1 w=1.1\n")
    with pytest.raises(ValueError):
        mim_size(deck, "xcinj")
    deck.write_text("* deck\nxcinj in test_in sky130_fd_pr__cap_mim_m3_1 w=x l=1.1\n")
    with pytest.raises(ValueError):
        mim_size(deck, "xcinj")


def test_every_searching_deck_scales_its_hit():
    # The search turns the detector off through hit, so an unscaled hit would
    # add to the test charge.
    decks = [path for path in (ROOT / "benches").glob("*.sp") if "trim.spice" in path.read_text()]
    decks.append(ROOT / "model" / "bench.py")
    assert len(decks) >= 6
    for deck in decks:
        text = deck.read_text()
        print(f"checking the hit scale in {deck.name}")
        assert "hit*" in text or 'stimulus("hit")' in text, deck.name
