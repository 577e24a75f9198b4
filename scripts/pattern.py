# ----------------------------------------------------------------------------
# pattern.py: access sequences and input timing of the macro benches
# ----------------------------------------------------------------------------

from dataclasses import dataclass

WORDS = 16
BITS = 16
MASK = (1 << BITS) - 1

# Timing, ns
CYCLE_NS = 10.0
FIRST_RISE_NS = 10.0
EDGE_NS = 0.1
INPUT_AFTER_FALL_NS = 1.0

# 10 MHz clock, CLK high for 50 ns
LONG_CYCLE_NS = 100.0


@dataclass(frozen=True)
class Access:
    write: bool
    address: int
    data: int
    trim: int | None = None
    idle: bool = False


def checkerboard(word, inverse=False):
    value = 0x5555 if word % 2 == 0 else 0xAAAA
    return value ^ MASK if inverse else value


def march():
    """Checkerboard up, read up, inverse up, read down.

    Every read after the first flips all 16 outputs, and the inverse pass
    starts by reading the word just written.
    """
    up = range(WORDS)
    down = range(WORDS - 1, -1, -1)
    sequence = [Access(True, w, checkerboard(w)) for w in up]
    sequence += [Access(False, w, checkerboard(w)) for w in up]
    sequence += [Access(True, w, checkerboard(w, True)) for w in up]
    sequence += [Access(False, w, checkerboard(w, True)) for w in down]
    return sequence


def unique_word(word):
    """A value that no other word holds, with every nibble moving."""
    return (word | (word ^ 0xF) << 4 | ((word * 5) & 0xF) << 8 | ((word * 11 + 3) & 0xF) << 12) & MASK


def address_pass():
    """Each word a different value, then every word read back."""
    sequence = [Access(True, w, unique_word(w)) for w in range(WORDS)]
    sequence += [Access(False, w, unique_word(w)) for w in range(WORDS)]
    return sequence


def long_clock():
    """Writes and reads of two words, each access with CLK high for 50 ns."""
    first, second = unique_word(0), unique_word(1)
    return [Access(True, 0, first), Access(True, 1, second),
            Access(False, 0, first), Access(False, 1, second),
            Access(True, 0, first ^ MASK), Access(False, 0, first ^ MASK)]


# ----------------------------------------------------------------------------
# Timer history, trim codes and a repeated read
# ----------------------------------------------------------------------------

HISTORY_TRIM = 3
CODES = 8
TIMED_WORD = 6


def trim_history():
    """One word read at one code after a write, after a read, and after two
    cycles with CE low."""
    value = unique_word(TIMED_WORD)
    read = Access(False, TIMED_WORD, value, trim=HISTORY_TRIM)
    idle = Access(False, TIMED_WORD, 0, trim=HISTORY_TRIM, idle=True)
    return [Access(True, TIMED_WORD, value, trim=HISTORY_TRIM), read, read, idle, idle, read]


def trim_codes():
    """The same word read once at each code, upward."""
    value = unique_word(TIMED_WORD)
    return [Access(False, TIMED_WORD, value, trim=code) for code in range(CODES)]


def trim_sweep():
    return trim_history() + trim_codes()


def reread():
    """A word written once and read twice back to back."""
    value = unique_word(TIMED_WORD)
    return [Access(True, TIMED_WORD, value), Access(False, TIMED_WORD, value),
            Access(False, TIMED_WORD, value)]


def rise_time(cycle, cycle_ns=CYCLE_NS):
    return FIRST_RISE_NS + cycle * cycle_ns


def input_time(cycle, after_rise_ns=None, cycle_ns=CYCLE_NS):
    """When the inputs of a cycle change: after the previous fall, or a
    given time after the previous rise (the hold-time run)."""
    if after_rise_ns is None:
        return rise_time(cycle, cycle_ns) - cycle_ns / 2 + INPUT_AFTER_FALL_NS
    return rise_time(cycle, cycle_ns) - cycle_ns + after_rise_ns
