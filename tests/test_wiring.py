"""The loop bench's copy of the channel wiring, the bench includes and the conventional channel, against the channel."""
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def instances(lines):
    """Instance lines (X...) as a set of (cell, nodes, parameters), names dropped."""
    found = set()
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        parameters = tuple(word for word in words[1:] if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        found.add((plain[-1], tuple(plain[:-1]), parameters))
    return found


def subcircuit_body(path, name):
    lines = path.read_text().splitlines()
    start = next(k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
    stop = next(k for k, line in enumerate(lines) if line.split()[:1] == [".ends"] and k > start)
    return lines[start + 1:stop]


def rename(found, mapping):
    return {(cell, tuple(mapping.get(node, node) for node in nodes), parameters)
            for cell, nodes, parameters in found}


def test_loop_bench_wiring_equals_channel():
    channel = instances(subcircuit_body(ROOT / "design/pemlin_channel.spice", "pemlin_channel"))
    bench = instances((ROOT / "benches/loop.sp").read_text().splitlines())
    shorted = rename(bench, {"outpdriver": "outp", "outndriver": "outn", "0": "vss"})
    assert {entry for entry in shorted if entry[0] != "ddnwpsub"} == channel


def test_loop_bench_wells_equal_channel_wells():
    include = instances((ROOT / "benches/channel_wells.spice").read_text().splitlines())
    bench = instances((ROOT / "benches/loop.sp").read_text().splitlines())
    inner = {(cell, tuple(node.removeprefix("xdut.") for node in nodes), parameters)
             for cell, nodes, parameters in include}
    assert inner == {entry for entry in bench if entry[0] == "ddnwpsub"}
    assert len(inner) == 4


def decks_with(cell):
    found = []
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        lines = deck.read_text().splitlines()
        if any(line.split()[-1:] == [cell] for line in lines if line.upper().startswith("X")):
            found.append((deck.name, lines))
    return found


def test_every_channel_deck_includes_the_wells():
    decks = decks_with("pemlin_channel")
    assert len(decks) >= 8
    for name, lines in decks:
        assert ".include benches/channel_wells.spice" in lines, name
        assert any(line.split()[:1] == ["Xdut"] for line in lines), name


def test_small_signal_decks_hold_the_channel():
    for name, lines in decks_with("pemlin_channel"):
        small_signal = ".include benches/small_signal.spice" in lines
        assert (".include benches/channel_holds.spice" in lines) == small_signal, name


def test_conventional_channel_differs_only_in_pseudo_resistors():
    channel = instances(subcircuit_body(ROOT / "design/pemlin_channel.spice", "pemlin_channel"))
    conventional = instances(subcircuit_body(ROOT / "design/pemlin_channel_conv.spice", "pemlin_channel_conv"))
    own = {"pemlin_pr", "pemlin_pr_conv", "ddnwpsub", "cparasitic"}
    assert {entry for entry in channel if entry[0] not in own} == \
        {entry for entry in conventional if entry[0] not in own}
    assert sum(entry[0] == "pemlin_pr_conv" for entry in conventional) == 2
    assert sum(entry[0] == "ddnwpsub" for entry in conventional) == 2
    assert not any(entry[0] in {"ddnwpsub", "cparasitic"} for entry in channel)


def test_missing_subcircuit_fails():
    with pytest.raises(StopIteration):
        subcircuit_body(ROOT / "design/pemlin_channel.spice", "nochannel")


def test_capacitor_array_counts():
    text = (ROOT / "design/pemlin_caps.spice").read_text().splitlines()
    units = [line.split() for line in text if line.startswith("XC")]
    assert sum(words[1:3] == ["inp", "xp"] for words in units) == 100
    assert sum(words[1:3] == ["inn", "xn"] for words in units) == 100
    assert sum(words[1:3] == ["outn", "xp"] for words in units) == 1
    assert sum(words[1:3] == ["outp", "xn"] for words in units) == 1
    assert all(words[3] == "cap_cmim" for words in units)
    assert len({" ".join(words[4:]) for words in units}) == 1
