# Tracker: an unknown flop hidden from the reset test

The four-state reset test runs the logic from X with TRACK high and counts outputs that are still
unknown after reset. We left the reset of the tracker's fast estimate (`ahead`) out of a scratch
copy to see whether the test catches a tracker flop that reset misses. It read `unknowns = 0`.

The tracker chose its next code in an `always_comb` block with `if` and `else if`. In four-state
simulation an unknown condition takes the `else` branch, so an unknown `ahead` made the jump test
unknown and the block simply kept the code. The flops' own `if` chain behaves the same way, so the
unknown never reached an output.

The next code is now one conditional-operator expression. An unknown select merges both choices
bit by bit, so the same scratch copy shows code bits 0 to 5 unknown after DONE (`unknowns = 6`),
and the tree as built reads `unknowns = 0`. Synthesis gives the same multiplexers either way.
