TRIM written in cycle 14 read stale after one discard
=====================================================

The controller first loaded the synchronised TRIM at the edge into cycle 0. A write made in cycle 14
reaches the second synchroniser flop only at that same edge, so it missed the load and took effect
one conversion later. The procedure discards the first DVALID after a write, which for a cycle-14
write is the one in cycle 15 of the same conversion, so the read it kept still carried the old code.
tests/test_trim_rtl.py showed this with the procedure driving the RTL in Icarus: every write made in
cycle 14 was off, and a search at +9.7 mV ended one code low.

The trim register now loads at the edge into cycle 2, while the input is still tracking and before
the first decision in cycle 4. A write in any cycle then reaches the conversion after the discarded
DVALID, and the same test passes for writes in each of the 16 cycles.
