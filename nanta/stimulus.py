# ------------------------------------------------------------------------------
# stimulus.py  pin schedules and PWL sources for the benches
# ------------------------------------------------------------------------------
"""Search and write cycles as pin levels over time.

Words and keys are strings of 16 characters, bit 15 first. A stored word uses
'0', '1' and 'X' (don't care); a key uses '0', '1' and 'X' (masked).
"""

from dataclasses import dataclass, field

BITS = 16
EDGE_NS = 0.1
SOURCE_OHMS = 50

# search cycle, ns from the cycle start
SEARCH_NS = 10.0
RESET_RISE = 0.0
KEY_CHANGE = 0.2
# latest start of a key edge that the controller's constraints allow: its pins
# settle 1.5 ns after the clock edge, as RS falls
LATE_KEY_CHANGE = 1.4
RESET_FALL = 1.5
INTERROGATE_RISE = 2.0
COMPARE_RISE = 5.30
INTERROGATE_FALL = 5.90
COMPARE_FALL = 9.5
# the controller takes FLAG at IG + 5 ns, the search time that the
# specification allows; a flag not settled there is a wrong flag
FLAG_READ = INTERROGATE_RISE + 5.0

# settled repeat of a search: IG held for 8 ns (over ten line time constants
# at ss) before CP, so ML - RL at its compare instant is the settled
# difference of the same key, D_HR and code
SETTLED_NS = 15.0
SETTLED_COMPARE_RISE = 10.0
SETTLED_INTERROGATE_FALL = 11.0
SETTLED_COMPARE_FALL = 14.5
SETTLED_FLAG_READ = SETTLED_COMPARE_RISE + FLAG_READ - COMPARE_RISE

# write cycle
WRITE_NS = 4.0
WORD_LINE_RISE = 0.5
WORD_LINE_FALL = 2.5
DATA_RELEASE = 3.0

# write in the back half of a search cycle: the WP pulse gates the word select
# after the controller has taken FLAG, and ends before the next reset
HIDDEN_WORD_LINE_RISE = 7.0
HIDDEN_WORD_LINE_FALL = 9.0


def check_word(word, what="word"):
    if len(word) != BITS or set(word) - set("01X"):
        raise ValueError(f"{what} {word!r} is not {BITS} characters of 0, 1 and X")
    return word


def distance(word, key):
    """Hamming distance, counting only bits that are stored and unmasked."""
    check_word(word)
    check_word(key, "key")
    return sum(1 for w, k in zip(word, key) if w != "X" and k != "X" and w != k)


def flag(word, key, dhr):
    return distance(word, key) <= dhr


def thermometer(dhr):
    if dhr not in (0, 1, 2, 3):
        raise ValueError(f"D_HR {dhr} is outside 0 to 3")
    return [int(dhr >= 1), int(dhr >= 2), int(dhr >= 3)]


def code_bits(code):
    if not 0 <= code <= 7:
        raise ValueError(f"trim code {code} is outside 0 to 7")
    return [(code >> 0) & 1, (code >> 1) & 1, (code >> 2) & 1]


def bit_levels(text):
    """Per-bit (value line, complement line) levels, bit 0 first."""
    pairs = []
    for char in reversed(text):
        if char == "X":
            pairs.append((0, 0))
        else:
            value = int(char)
            pairs.append((value, 1 - value))
    return pairs


@dataclass
class Search:
    key: str
    dhr: int
    code: int = 4
    start: float = 0.0
    settled: bool = False
    tmr: bool = False
    tmm: bool = False

    @property
    def compare(self):
        return self.start + (SETTLED_COMPARE_RISE if self.settled else COMPARE_RISE)

    @property
    def compare_fall(self):
        return self.start + (SETTLED_COMPARE_FALL if self.settled else COMPARE_FALL)

    @property
    def flag_read(self):
        return self.start + (SETTLED_FLAG_READ if self.settled else FLAG_READ)

    @property
    def interrogate(self):
        return self.start + INTERROGATE_RISE

    @property
    def interrogate_fall(self):
        return self.start + (SETTLED_INTERROGATE_FALL if self.settled else INTERROGATE_FALL)

    @property
    def length(self):
        return SETTLED_NS if self.settled else SEARCH_NS


@dataclass
class Write:
    """Words written, and the word line's rise and fall in ns from start."""

    words: dict
    start: float = 0.0
    rise: float = WORD_LINE_RISE
    fall: float = WORD_LINE_FALL
    in_search: bool = False

    @property
    def word_line_fall(self):
        return self.start + self.fall


@dataclass
class Schedule:
    """Pin levels, as (time ns, level) steps, for one bench run."""

    word_lines: int = 1
    events: dict = field(default_factory=dict)
    operations: list = field(default_factory=list)
    time: float = 0.0
    key: str = "X" * BITS
    dhr: int = 0
    code: int = 4
    key_change: float = KEY_CHANGE

    def __post_init__(self):
        for pin in self.pins():
            self.events[pin] = [(0.0, 0)]
        self.set(0.0, "RS", 1)
        self._set_code(0.0, self.code)

    def pins(self):
        names = [f"WL{w}" for w in range(self.word_lines)]
        names += [f"WD{b}" for b in range(BITS)] + [f"WDB{b}" for b in range(BITS)]
        names += [f"SL{b}" for b in range(BITS)] + [f"SLB{b}" for b in range(BITS)]
        names += ["RF1", "RF2", "RF3", "T0", "T1", "T2", "TMR", "TMM", "IG", "RS", "CP"]
        return names

    def set(self, time, pin, level):
        steps = self.events[pin]
        last_time, last_level = steps[-1]
        if time < last_time:
            raise ValueError(f"{pin} set at {time} ns, before its last change")
        if time == last_time:
            steps[-1] = (time, level)
            if len(steps) > 1 and steps[-2][1] == level:
                steps.pop()
        elif time <= last_time + EDGE_NS:
            raise ValueError(f"{pin} set at {time} ns, inside its last edge")
        elif last_level != level:
            steps.append((time, level))

    def _set_code(self, time, code):
        for index, level in enumerate(code_bits(code)):
            self.set(time, f"T{index}", level)
        self.code = code

    def _write(self, words, start, data_change, rise, fall, in_search=False):
        data = None
        for line, word in words.items():
            if not 0 <= line < self.word_lines:
                raise ValueError(f"word line {line} does not exist")
            check_word(word)
            if data is not None and data != word:
                raise ValueError("words written in one cycle share the data lines")
            data = word
        if data is None:
            raise ValueError("a write needs at least one word")
        if not data_change + EDGE_NS < rise < fall:
            raise ValueError(f"word line high from {rise} to {fall} ns after data set at {data_change} ns")
        for bit, (value, complement) in enumerate(bit_levels(data)):
            self.set(start + data_change, f"WD{bit}", value)
            self.set(start + data_change, f"WDB{bit}", complement)
        for line in words:
            self.set(start + rise, f"WL{line}", 1)
            self.set(start + fall, f"WL{line}", 0)
        write = Write(dict(words), start, rise, fall, in_search)
        self.operations.append(write)
        return write

    def write(self, words):
        """One write cycle; words maps a word line to its stored word."""
        start = self.time
        write = self._write(words, start, 0.0, WORD_LINE_RISE, WORD_LINE_FALL)
        self.time = start + WRITE_NS
        return write

    def hold_data(self, word):
        """Drive the data lines with a word, for instance during a wait."""
        check_word(word)
        for bit, (value, complement) in enumerate(bit_levels(word)):
            self.set(self.time, f"WD{bit}", value)
            self.set(self.time, f"WDB{bit}", complement)

    def hold_complement(self, word):
        """Drive every data line to the opposite of what the word stored, so a
        stored one sees a low bit line and a don't-care bit two high ones."""
        check_word(word)
        for bit, char in enumerate(reversed(word)):
            value, complement = {"1": (0, 1), "0": (1, 0), "X": (1, 1)}[char]
            self.set(self.time, f"WD{bit}", value)
            self.set(self.time, f"WDB{bit}", complement)

    def search(self, key, dhr, code=None, settled=False, tmr=False, tmm=False, write=None,
               window=(HIDDEN_WORD_LINE_RISE, HIDDEN_WORD_LINE_FALL)):
        """One search cycle. A settled search holds IG long before CP, so its
        compare instant sees the lines' settled levels. tmr and tmm switch on
        the RL's and the ML's test stack for this search; both are low in
        normal use. write, a map of word lines to words as for a write cycle,
        also writes in the back half of the cycle, with the data lines set at
        the key change and the word lines high over window (ns into the
        cycle). The write follows the search in the operations."""
        start = self.time
        check_word(key, "key")
        if code is None:
            code = self.code
        search = Search(key, dhr, code, start, settled, bool(tmr), bool(tmm))
        self.set(start + RESET_RISE, "RS", 1)
        for bit, (value, complement) in enumerate(bit_levels(key)):
            self.set(start + self.key_change, f"SL{bit}", value)
            self.set(start + self.key_change, f"SLB{bit}", complement)
        for index, level in enumerate(thermometer(dhr)):
            self.set(start + self.key_change, f"RF{index + 1}", level)
        self._set_code(start + self.key_change, code)
        self.set(start + self.key_change, "TMR", int(search.tmr))
        self.set(start + self.key_change, "TMM", int(search.tmm))
        self.set(start + RESET_FALL, "RS", 0)
        self.set(search.interrogate, "IG", 1)
        self.set(search.compare, "CP", 1)
        self.set(search.interrogate_fall, "IG", 0)
        self.set(search.compare_fall, "CP", 0)
        self.operations.append(search)
        if write is not None:
            self._write(write, start, self.key_change, *window, in_search=True)
        self.time = start + search.length
        return search

    def idle(self, duration):
        """Reset held, key masked, pull-ups and latch clock off."""
        for bit in range(BITS):
            self.set(self.time, f"SL{bit}", 0)
            self.set(self.time, f"SLB{bit}", 0)
        self.set(self.time, "RS", 1)
        self.time += duration

    def searches(self):
        return [op for op in self.operations if isinstance(op, Search)]

    def writes(self):
        return [op for op in self.operations if isinstance(op, Write)]

    def stored(self):
        """(search, {word line: word stored}) for every search, in order. A
        write in a search cycle takes effect after that cycle's search."""
        content, found = {}, []
        for operation in self.operations:
            if isinstance(operation, Write):
                content.update(operation.words)
            else:
                found.append((operation, dict(content)))
        return found

    def pwl(self, pin, high):
        """PWL points with EDGE_NS edges; high is the level's SPICE expression."""
        points = []
        for time, level in self.events[pin]:
            value = high if level else "0"
            if not points:
                points.append(f"0 {value}")
                last = value
                continue
            points.append(f"{time:.4f}n {last}")
            points.append(f"{time + EDGE_NS:.4f}n {value}")
            last = value
        return " ".join(points)

    def sources(self, high_of, node_of=str.lower):
        """Voltage sources with their 50 ohm series resistors, one per pin."""
        lines = []
        for pin in self.pins():
            node = node_of(pin)
            text = self.pwl(pin, high_of(pin))
            lines.append(f"V{node} {node}_src 0 PWL({text})")
            lines.append(f"R{node} {node}_src {node} {SOURCE_OHMS}")
        return lines
