# Conversion gain short with the sine LO

The first core used the plan's load of 2 x 850 ohm. With the bench's LO, a 0.3 V sine a side
from 50 ohm, the conversion gain at tt was 7.5 dB against the plan's 9 dB. From gm (7.9 mS at tt)
and Reff (about 710 ohm), (2/pi) gm Reff is 11.1 dB, so switching and the shunt capacitance at the
quad's sources cost about 3.6 dB, not the 1 dB budgeted. A sine LO of this amplitude leaves the
quad in its shared state for a large part of each cycle.

Doubling the switches to 40u changed the gain by 0.1 dB, so the switches' size was not the cause.
We raised RL to 2 x 1.1 kohm (Reff about 870 ohm), which gave 9.5 dB at tt with ideal bias, and
9.2, 10.4, 7.7 and 9.6 dB at tt, ss_cold, ss_hot and ff_cold with the real bias and CMFB. The
DAC's LSB grows in proportion, and CT at code 0 sits about 0.16 V above the outputs, which still
leaves the unit sources saturated (they hold their current down to 0.2 V).
