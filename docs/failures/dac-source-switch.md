# dac: series enable switch at the current source lowered the string current

Cause: the EN series pfet (w=8 l=0.15) at the source of the 10-unit mirror dropped about
30 mV at 100 uA, which lowered the mirror's VSG and the current by about 25% (74 uA).
Fix: six times wider switch (m=6, about 6 mV drop, 93 uA) and the string unit resized to
173 Ohm so that 16.1 mV per LSB holds at tt.
