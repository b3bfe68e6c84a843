# Pass device too small for its gate range

The gate of each pass device can rise only to the upper end of the pin amplifier, about
one PMOS gate voltage above the pin (0.3 V at tt). A 0.5u x 0.15u pass device, tried
to cut the capacitance on drive, could not carry 50 nA within that range with its source
some 0.5 V above the substrate: drive sat at the top of its range for the whole pulse
and the pin stayed 85 mV low, so every pulse parked about 5 fC on its line. The pin at
200 nA fell to 0.51 V against 0.61 V with a larger device (tt, schematic).

Fix: 1u x 0.3u. At 200 nA on one pin the pin now holds 0.37 V at ss_cold and 0.85 V at
ff_hot, 10-55 mV below its idle level (benches/mirror.sp, schematic).
