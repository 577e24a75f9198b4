# ----------------------------------------------------------------------------
# test_leakage_array.py: generated array leakage testbench
# ----------------------------------------------------------------------------

import re

import leakage_array


def test_committed_deck_is_current():
    assert leakage_array.DECK.read_text() == leakage_array.deck_text()


def test_every_cell_once():
    text = leakage_array.deck_text()
    cells = re.findall(r"^(xcell_\d+_\d+) ", text, re.M)
    assert len(cells) == 256
    assert len(set(cells)) == 256


def test_checkerboard_words():
    text = leakage_array.deck_text()
    for row, word in ((0, 0x5555), (1, 0xAAAA), (14, 0x5555), (15, 0xAAAA)):
        value = 0
        for column in range(16):
            match = re.search(rf"^\.ic v\(xcell_{row}_{column}\.q\)=(\S+) v\(xcell_{row}_{column}\.qb\)=(\S+)$",
                              text, re.M)
            assert match, (row, column)
            high, low = match.groups()
            assert {high, low} == {"{vdd}", "0"}
            value |= (high == "{vdd}") << column
        assert value == word
