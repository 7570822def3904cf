# Conversion time crashed when OUT never settled

**Seen.** `heal/convert_post.py` stopped with an IndexError on a run whose
held output was still drifting at the end of its 50 phases.

**Cause.** The settling search took the sample after the last one outside
the 0.5 LSB band, and there was none.

**Fix.** A conversion still outside the band at the end of its window is
given the window's end (4.99 us) as its conversion time; a test plants a
20 mV/us drift and expects that answer.
