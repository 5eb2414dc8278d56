* RETURN CURRENT
* itail out of the pair's VSS pin into the bench's vtail and rtailvss, changed by the fraction
* shift once the wiring is in.
itail 0 vssgm {itail*(1 + shift*wiring)}
