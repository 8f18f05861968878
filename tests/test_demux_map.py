# ------------------------------------------------------------------------------
# test_demux_map.py        demux deck's UI map check on ideal waveforms
# ------------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from wickfin import spice  # noqa: E402

DECK = ROOT / "benches" / "demux.sp"
OUTPUTS = ["data0_0", "data1_0", "data0_1", "data1_1", "data0_2", "data1_2", "data0_3", "data1_3"]
VDD = 0.7
BEAT = 640e-12
FIRST_EDGE = 0.2e-9          # first clk_word rising edge
STOP = 7.4e-9
EDGE = 10e-12


def section(text, title, following):
    """Lines of one ruled section of the deck's control block, up to the next section's banner."""
    found = re.search(rf"^\* {re.escape(title)}\n\* -+\n(.*?)^\* -+\n\* {re.escape(following)}\n", text, re.M | re.S)
    assert found, f"section {title} is missing from the deck"
    return found[1]


def pwl(levels, times):
    """PWL text of a logic waveform that takes levels[k] from times[k] on."""
    points = [(0.0, levels[0])]
    for level, at in zip(levels[1:], times[1:]):
        if level != points[-1][1]:
            points += [(at, points[-1][1]), (at + EDGE, level)]
    return " ".join(f"{at * 1e12:.1f}p {VDD * level:g}" for at, level in points)


def map_deck(words, edges):
    """Ideal clk_word with the given number of rising edges, and the outputs holding word k from half a
    beat after edge k - 1, so that edge k reads it."""
    lines = ["demux map check on ideal waveforms", f"vsupply vdd 0 {VDD}"]
    times = [0.0] + [FIRST_EDGE + (beat - 0.5) * BEAT for beat in range(1, len(words))]
    for j, name in enumerate(OUTPUTS):
        lines.append(f"v{name} a_{name} 0 pwl({pwl([word[j] for word in words], times)})")
    clock = [(0.0, 0)]
    for edge in range(edges):
        rise = FIRST_EDGE + edge * BEAT
        clock += [(rise - EDGE / 2, 0), (rise + EDGE / 2, 1), (rise + BEAT / 2, 1), (rise + BEAT / 2 + EDGE, 0)]
    lines.append("vword a_clk_word 0 pwl(" + " ".join(f"{at * 1e12:.1f}p {VDD * level:g}" for at, level in clock) + ")")
    text = DECK.read_text()
    lines += [f".tran 2p {STOP * 1e12:.0f}p 0 2p", ".control", "run",
              section(text, "Windows", "Clock buffer, ten ck0 cycles"),
              section(text, "Bit map against the UI table", "Figures"),
              'echo "map_errors = $&map_errors"', 'echo "beats_checked = $&beats_checked"',
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(tmp_path, words, edges):
    (tmp_path / "map.sp").write_text(map_deck(words, edges))
    done = subprocess.run(["ngspice", "-b", "map.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)), timeout=120)
    spice.check_log(done.stdout + "\n" + done.stderr, done.returncode, "map.sp")
    found = spice.figures(done.stdout)
    return found["map_errors"], found["beats_checked"]


def one_hot(offset, count=12):
    """Words of a one every 9 UI, word bit j of word k being UI 8k + j + offset."""
    return [[int((8 * word + j + offset) % 9 == 0) for j in range(8)] for word in range(count)]


@pytest.mark.parametrize("offset", [0, 5])
def test_the_one_hot_map_reads_clean_over_nine_beats(tmp_path, offset):
    assert run(tmp_path, one_hot(offset), 12) == (0, 9)


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0), (2, 7)])
def test_two_swapped_word_bits_give_four_errors(tmp_path, first, second):
    words = [list(word) for word in one_hot(3)]
    for word in words:
        word[first], word[second] = word[second], word[first]
    assert run(tmp_path, words, 12) == (4, 9)


def test_a_stuck_word_bit_loses_its_one(tmp_path):
    words = [list(word) for word in one_hot(3)]
    for word in words:
        word[6] = 0
    assert run(tmp_path, words, 12) == (1, 9)


def test_beats_past_the_last_clk_word_edge_are_not_counted(tmp_path):
    # Eight edges from 0.2 ns, 640 ps apart, leave five after check_from.
    assert run(tmp_path, one_hot(0), 8)[1] == 5


def test_a_garbled_deck_section_fails():
    with pytest.raises(AssertionError, match="missing"):
        section(DECK.read_text(), "Bit map against the UI tables", "Figures")
