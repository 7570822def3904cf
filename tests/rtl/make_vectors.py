# ---------------------------------------------------------------------------
# make_vectors.py : expected heal_seq outputs for every half-phase
# ---------------------------------------------------------------------------
"""Expected heal_seq outputs, one line a half-phase, from model.sequence.

The file opens with `heal_seq_vectors N` and closes with `end`.  Each of
the N lines holds the inputs applied 25 ns into that half-phase and the
outputs expected 45 ns into it:

    rst_n start code en busy valid      (code and en in hex)

Half-phase n starts at n * 50 ns; even ones start at a rising edge.  code
is written as xxx while start is low, so the testbench drives it unknown.
"""

import argparse
import pathlib

from model.sequence import PHASES, enables, status, word

ROOT = pathlib.Path(__file__).resolve().parents[2]
DEFAULT = ROOT / "build" / "rtl" / "heal_seq.vec"

# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------
# Conversions start one edge after the first start: 8, 58, 108, 158, 208,
# 258, then 287 and 337 after the second reset.
HALVES = 800
RESETS = ((0, 5), (562, 567))               # rst_n low over [first, last) halves
STARTS = (
    (2, 0x0F0),                             # inside reset: ignored
    (7, 0x200),                             # first conversion at edge 8
    (30, 0x1FF),                            # mid-conversion: waits for edge 58
    (108, 0x3FF),                           # on the latching edge: waits for 158
    (207, 0x000),                           # phase 49: taken at edge 208
    (240, 0x2AA),                           # two starts in a row, last one wins
    (241, 0x155),
    (286, 0x0AA),                           # after the mid-conversion reset
    (287, 0x2AA),                           # on the first latching edge: waits
)


def stimulus(halves=HALVES):
    """(rst_n, start, code) applied in each half-phase; starts sampled at their edge."""
    rows = []
    for half in range(halves):
        rst_n = int(not any(first <= half < last for first, last in RESETS))
        start, code = 0, None
        for edge, value in STARTS:
            if 2 * edge - 1 <= half < 2 * edge + 1:
                start, code = 1, value
        rows.append((rst_n, start, code))
    return rows


# ---------------------------------------------------------------------------
# Cycle model of the sequencer around model.sequence
# ---------------------------------------------------------------------------
class Sequencer:
    def __init__(self):
        self.reset()

    def reset(self):
        self.running = False
        self.pending = False
        self.sel = 0
        self.first = False
        self.phase = 0
        self.buffered = 0
        self.latched = 0
        self.busy = 0
        self.valid = 0

    def rise(self, start, code):
        buffered = self.buffered
        if start:
            self.buffered = code
        if self.running:
            self.phase = (self.phase + 1) % PHASES
            if self.phase == 0:
                self.latched = buffered
                self.sel ^= 1
                self.first = False
        elif self.pending:
            self.running, self.phase, self.latched = True, 0, buffered
            self.sel ^= 1
            self.first = True
        self.pending = bool(start and not self.running and not self.pending)
        if self.running:
            self.busy, self.valid = status(self.phase, True, self.valid)

    def outputs(self, half):
        if self.running:
            closed = enables(self.phase, half, self.latched, self.sel, first=self.first)
        else:
            closed = enables(0, 0, 0, sel=0, converting=False)
        return word(closed), self.busy, self.valid


def vectors(rows):
    """Expected (en, busy, valid) in each half-phase for the given stimulus."""
    model = Sequencer()
    expected = []
    previous = (0, 0, None)
    for half, (rst_n, start, code) in enumerate(rows):
        if half % 2 == 0 and half > 0 and previous[0]:
            model.rise(previous[1], previous[2])
        if not rst_n:
            model.reset()
        expected.append(model.outputs(half % 2))
        previous = (rst_n, start, code)
    return expected


def write(path=DEFAULT, halves=HALVES):
    rows = stimulus(halves)
    lines = [f"heal_seq_vectors {len(rows)}"]
    for (rst_n, start, code), (en, busy, valid) in zip(rows, vectors(rows)):
        code_text = "xxx" if code is None else f"{code:03x}"
        lines.append(f"{rst_n} {start} {code_text} {en:07x} {busy} {valid}")
    lines.append("end")
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(DEFAULT))
    args = parser.parse_args()
    print(write(args.out))


if __name__ == "__main__":
    main()
