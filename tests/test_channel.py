import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def elements(lines):
    found = set()
    for line in lines:
        line = re.sub(r"\s+\$\s.*", "", line).strip()
        if not line or line[0] in "*." or line.lower().startswith("v"):
            continue
        found.add(tuple(line.lower().split()))
    return found


def detector_body():
    text = (ROOT / "cells/detector.spice").read_text().splitlines()
    start = next(k for k, line in enumerate(text) if line.startswith(".subckt detector"))
    end = next(k for k, line in enumerate(text) if line.startswith(".ends"))
    return [re.sub(r"\bvss\b", "0", line) for line in text[start + 1:end]]


def probed_channel():
    lines = (ROOT / "benches/channel.inc").read_text().splitlines()
    merged = {}
    for line in lines:
        words = line.split()
        if words and words[0].lower().startswith("v") and words[3:] == ["0"]:
            merged[words[2]] = words[1]
    return [" ".join(merged.get(word, word) for word in line.split()) for line in lines]


def test_probed_channel_is_the_detector():
    assert elements(probed_channel()) == elements(detector_body())


def test_probed_channel_separates_only_the_summing_nodes():
    lines = (ROOT / "benches/channel.inc").read_text().splitlines()
    sources = [line.split() for line in lines if line[:1].lower() == "v"]
    assert sorted(words[1] for words in sources) == ["sum_n", "sum_p"]
    assert all(words[3] == "0" for words in sources)
