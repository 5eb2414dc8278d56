# tracker: gear shifts that hunt after a step of about the jump threshold

## Symptom
A RATE table tried on the way to the present one (RATE 0 to 3: slow_bits 1, 4, 7, 10, gain_bits
0, 3, 6, 8, leak_bits 4, 9, 11, 12 and jump 4, 5, 5, 6) settled 8 and 16 LSB steps with one and
two gear shifts, but a 4 LSB step never settled: in the model at tt with no signal the code
swung between about 36 and 43 with 23 gear shifts at RATE 0, 12 at RATE 1, 10 at RATE 2 and 12
at RATE 3 over the record (`tclsh model/tracking.tcl` on that table). In a sign-only copy of the
loop the first-cut table did not hunt, but its RATE 0 took 20 decisions for an 8 LSB step and
its RATE 3 never shifted (the fast estimate's steady value there, 3 codes, lies below its jump
of 4).

## Cause
While the slow path walks towards a new offset, every decision has the same sign, so the fast
estimate still gains 2^-gain_bits less 2^-slow_bits a decision, less its leak. If it reaches the
jump threshold J after the slow path has walked m codes, a step of about m + J codes is settled
by one gear shift, but a step between m and m + J leaves an overshoot of up to J. Walking the
overshoot back makes the opposite direction the last move, so a gear shift that way is allowed,
and when m is J or less, the walk back lets the fast estimate reach J again. The loop then
shifts back and forth by J.

## Fix
From a fresh state, as after a gear shift, the fast estimate of each setting now reaches J only
after the slow path has walked at least J codes: 6, 4, 4 and 5 codes at RATE 0 to 3 against a
jump of 4, where the table that hunted reached its jumps of 4, 5, 5 and 6 after 3, 4, 4 and 2
codes. The walk back from an overshoot, which is under J, then ends before another gear shift. The settings were searched against steps
of 1 to 16 LSB both ways, at three fractional offsets and two limit-cycle phases, with no gear
shift allowed without a step, and the records check them again (doc/records.md): slow_bits 1,
4, 7, 10, gain_bits 0, 3, 6, 9, leak_bits 3, 7, 10, 12 and jump 4 at every RATE. No step of the
records hunts (doc/records.md, `make records` on commit 7df9431, and again on 200b05e with the leak rounded towards zero).

The cause above mentions the rule that a gear shift only goes the way of the last move. That rule
was later removed from the tracker, because no test caught it and the present table never lets it
act (doc/design_review.rst, finding 27).
