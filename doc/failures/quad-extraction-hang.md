# quad: Magic's extraction never finished

## Symptom
The first quad layout passed DRC, but the LVS run never finished: Magic's ext2spice spun until it was stopped.

## Cause
A dummy's metal1 lay 0.05 um from the substrate ring's metal1. The two shapes were on the same net but did not touch, and ext2spice looped on them.

## Fix
The dummy's metal1 now overlaps the ring.
