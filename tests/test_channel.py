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


def test_probed_channel_separates_only_the_summing_nodes_the_gate_links_loadbias_and_the_averagers_supply():
    lines = (ROOT / "benches/channel.inc").read_text().splitlines()
    sources = [line.split() for line in lines if line[:1].lower() == "v"]
    assert sorted((words[1], words[2]) for words in sources) == [
        ("loadbias", "coreload"), ("sum_n", "coren"), ("sum_n", "gate_n"), ("sum_p", "corep"), ("sum_p", "gate_p"),
        ("vdd", "vdd_averager")]
    assert all(words[3] == "0" for words in sources)


def test_the_benches_copy_of_rf_is_the_averagers():
    def geometry(line):
        return re.findall(r"\b[wl]=\S+", line)

    averager = (ROOT / "cells/averager.spice").read_text()
    feedback = [line for line in averager.splitlines() if line.startswith(("xrfp", "xrfn"))]
    copy = [line for line in (ROOT / "benches/rf_replica.inc").read_text().splitlines() if line.startswith("xrfcopy")]
    assert len(feedback) == 2 and len(copy) == 1
    assert geometry(feedback[0]) == geometry(feedback[1]) == geometry(copy[0])
    assert "res_xhigh_po" in copy[0] and "res_xhigh_po" in feedback[0]
