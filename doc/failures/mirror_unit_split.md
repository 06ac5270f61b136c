# Splitting the OTA mirror into half-width units

The plan asks for interdigitated mirror and folding pairs. The NMOS mirror and its cascodes
(MN3 to MN6) are single fingers in ota1 (5 um then, 10 um for the cascodes since the mend of
AMP1's gain), and a first layout split each into two half-width units to interleave them ABBA. In the schematic with the split devices the open-loop gain of
AMP1 fell by 1.46 dB, because the narrower fingers fall into another bin of the kit's model,
with other output conductance.

We kept the schematic's finger width and placed one unit per device, the cascodes A B over the
mirror devices B A, which is the common-centroid pattern left for two fingers. The input pair of
ota2 was split from one 4 um finger into 2 um units. That moves its gain by under 0.1 dB and its
margin by 0.1 degree in the schematic, so that split stays. AMP1 read 62.4 dB at its worst
CI corner after extraction, against the 60 dB of its row.
