# Delay: sense node undefined until the first firing

## Failure
In one mismatch sample at typical (seed 9 of 30) the delay drew 183 nA at rest before
the first pulse, and 10 nA after it.

## Cause
The sense node was charged only while r was high and reset only while q was high. From
power-up to the first firing neither happens, so sense kept whatever level the start
left on it (0.34 V here). Its NAND then drew crowbar current for as long as the neuron
did not fire.

## Fix
The 6 nA starve into sense is gated by q instead of by r, so sense is pulled to vdd
whenever the latch is not set. det2 still reaches sense only through the device gated
by r, so the release condition is unchanged, and no current flows at rest.
