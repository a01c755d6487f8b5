"""Tests of the bench variants and their comparison"""

import re
from pathlib import Path

import pytest

from isophase import compare, decks

ROOT = Path(__file__).resolve().parents[1]
STRONGARM_INPUT_SIDE = ("XMtail", "XMinp", "XMinn", "XMcancel_p", "XMcancel_n", "XMclear_p", "XMclear_n")


def devices(path, subcircuit):
    """Device lines of a subcircuit as {name: (nodes, model and sizes)}"""
    text = Path(path).read_text()
    body = re.search(rf"(?ms)^\.subckt {subcircuit}\b.*?^\.ends", text)[0]
    found = {}
    for line in body.replace("\n+", " ").splitlines():
        words = line.split(";")[0].split()
        if words and words[0][0] in "Xx" and "=" in line:
            model = next(index for index, word in enumerate(words) if word.startswith("sg13") or word == "cparasitic")
            found[words[0]] = (words[1:model], " ".join(words[model:]))
    return found


def test_latch_load_has_the_latch_input_devices():
    latch = devices(ROOT / "circuit/strongarm.sp", "strongarm")
    load = devices(ROOT / "bench/latch_load.sp", "latch_input")
    print(f"latch load devices: {' '.join(load)}")
    assert sorted(load) == sorted(STRONGARM_INPUT_SIDE)
    for name in STRONGARM_INPUT_SIDE:
        assert load[name] == latch[name], name


def test_latch_load_has_the_sampler_clock_buffer():
    sampler = devices(ROOT / "circuit/sampler.sp", "sampler")
    load = devices(ROOT / "bench/latch_load.sp", "latch_load")
    buffer = [name for name in sampler if name.startswith(("XMclk", "Xw_clk"))]
    print(f"clock buffer devices: {' '.join(buffer)}")
    assert len(buffer) == 12
    for name in buffer:
        assert load[name] == sampler[name], name


def test_latch_load_ties_every_latch_like_the_sampler():
    text = (ROOT / "bench/latch_load.sp").read_text()
    latches = re.findall(r"(?m)^X([ab]\d+) vdd vss (clkb_[ab]) (t[ab]\d+) (t[ab]\d+) latch_input$", text)
    wanted = re.findall(r"(?m)^X([ab]\d+) vdd vss (clkb_[ab]) (t[ab]\d+) (t[ab]\d+) \S+ \S+ strongarm$",
                        (ROOT / "circuit/sampler.sp").read_text())
    assert len(latches) == 30
    assert latches == wanted


def test_sampler_variant_swaps_the_load():
    text = decks.with_sampler((ROOT / "bench/rejection.sp").read_text())
    assert "latch_load" not in text
    assert ".include bench/loads.sp" in text
    assert re.search(r"(?m)^Xsampler vdd 0 clk ta0 .* sb14 sampler$", text)
    assert re.search(r"(?m)^Xdecoder_load 0 sa0 .* sb14 decoder_loads$", text)


def test_sampler_variant_needs_a_latch_load():
    with pytest.raises(decks.DeckError, match="0 latch load instances"):
        decks.with_sampler("* deck\nVdd vdd 0 1.2\n.end\n")


def statement(deck, first):
    found = [" ".join(entry[2].split()) for entry in decks.statements(deck)[1] if entry[2].split()[:1] == [first]]
    assert len(found) == 1, first
    return found[0]


def test_levels_variant_of_the_committed_levels_is_the_tuning_bench():
    text = (ROOT / "bench/tuning.sp").read_text()
    made = decks.with_levels(text, [-0.2, 0.0, 0.2])
    print(statement(made, "Vhalf"))
    assert statement(made, "Vhalf") == statement(text, "Vhalf")
    assert statement(made, "Vrange") == statement(text, "Vrange")
    assert statement(made, "tran") == "tran 100p 6600n" and statement(text, "tran") == "tran 100p 6.6u"


def test_levels_variant_holds_nine_levels_in_each_range():
    source, range_source, stop = decks.schedule([-0.2, -0.15, -0.1, -0.05, 0, 0.05, 0.1, 0.15, 0.2])
    values = [float(word.rstrip(")")) for word in source.split()[4::2]]
    levels = [value for index, value in enumerate(values) if index == 0 or value != values[index - 1]]
    print(f"{len(levels)} plateaus, toggle {range_source}, stop {stop * 1e9:.0f} ns")
    assert len(levels) == 18
    assert levels[0] == 0 and levels[9] == 0
    assert sorted(levels[:9]) == sorted(levels[9:]) == [-0.1, -0.075, -0.05, -0.025, 0, 0.025, 0.05, 0.075, 0.1]


def test_compare_flags_a_shifted_frequency(tmp_path):
    for variant, value in (("first", 54.0), ("second", 54.2)):
        run = tmp_path / variant / "typical_sample_1"
        run.mkdir(parents=True)
        run.joinpath("post.log").write_text(f"plateau 1: words\nnominal_a_mhz = {value}\nkvp_a_mhz_per_v = 3.7\npsrr_db = 80\n")
    rows = compare.compare(compare.figures(tmp_path / "first"), compare.figures(tmp_path / "second"))
    print(rows)
    assert [row[1] for row in rows] == ["nominal_a_mhz", "kvp_a_mhz_per_v"]
    assert rows[0][-1] is False and rows[1][-1] is True
    assert compare.main([str(tmp_path / "first"), str(tmp_path / "second")]) == 1


def test_compare_fails_on_a_run_without_figures(tmp_path):
    run = tmp_path / "first" / "typical"
    run.mkdir(parents=True)
    run.joinpath("post.log").write_text("error: tuning: plateau 4 drifts\n")
    with pytest.raises(compare.CompareError, match="holds no figure"):
        compare.figures(tmp_path / "first")
    with pytest.raises(compare.CompareError, match="holds no run"):
        compare.figures(tmp_path / "second")


def test_five_edge_variant_starts_ring_b_with_five_edges():
    text = decks.with_five_edges((ROOT / "bench/three_edge.sp").read_text())
    starts = {}
    for ring in "ab":
        line = next(line for line in text.splitlines() if line.startswith(f".ic v(xdut.t{ring}0)"))
        starts[ring] = [float(value) for value in re.findall(rf"v\(xdut\.t{ring}\d+\)=(\S+)", line)]
    print(starts)
    for ring, spacing in (("a", 5), ("b", 3)):
        levels = starts[ring]
        edges = [tap for tap in range(15) if levels[tap] == levels[tap - 1]]
        assert edges == list(range(0, 15, spacing))
    assert ".include bench/loads.sp" in text
