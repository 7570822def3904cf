# OTA1's transfer settling at ss after the stronger first stage

**Seen.** After the first stage went to 100 uA with a 5.2 pF Miller
capacitor and the chopper switches went in, the `ota` bench at
ss_1v08_m20 settles the transfer step in 114.8 ns against 108.4 ns
before (O2's step 119.4 against 125.2; at tt 96.9 and 91.7 against 105.7
and 119.4).

**Cause.** At ss the two settling figures pull apart as the Miller
capacitor and resistor move: 5.0 pF with 1.33 kohm gave 136 and 109 ns,
5.2 pF with 1.33 kohm 119 and 115 ns, 4.8 pF with 1.36 kohm 140 and
105 ns. The O2 step's falling edge ends in a tail of about 50 ns time
constant at 1e-4 of the step, which follows the cascode gate line t as
it recovers from the kick of the slewing fold nodes (t is a 20 kohm node
on the 10 uA string; 2 pF hold its kick to 7 mV at ss). A 20 uA string
gave 137 and 106 ns but 9 uA more an OTA, over the supply budget; 4 pF
on t or on the sink line changed nothing. The ff phase margin (62.8
degrees in the hold stage's swap) leaves no room for a smaller Miller
resistor.

**Status.** Not fixed: 5.2 pF with 1.33 kohm is kept, with O2 better and
the transfer 6.4 ns worse than before at ss. The conversion at ss
(`convert`, `agree`) has not been run on this OTA.
