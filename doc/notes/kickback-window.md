# The kickback measurement ended a window on the next kick's edge

**Seen.** The first `kickback` run at tt (`signoff sim signoff/heal.toml
kickback --corner tt`) failed: "OUT not back within 0.5 LSB by 12.50 us
after the kick at 11.00 us", although OUT, read off the table, was back
at its held 549.504 mV some 20 ns after the kick.

**Cause.** `heal/kickback.py` ended the first kick's window at the second
kick's time, which `heal.measure.edges` gives at the mid-point of the
source's 0.1 ns edge. OUT already moves on the edge's first half, by more
than 0.5 LSB, so the last sample outside the band fell at the window's
end.

**Fix.** A window stops 1 ns short of the next kick; the run then gave
21.7 ns at tt. `tests/test_kickback.py` does not reproduce the case: its
tables step OUT at a sample, after the edge's interpolated mid-point, so
they passed with the old window too.
