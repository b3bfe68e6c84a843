# Delay: r with the wrong polarity

## Failure
After the hold gate was rebuilt, no pulse appeared at typical. r was high from the
start, so the latch was held clear.

## Cause
The hold gate's output node is the complement of r, but it was buffered by two
inverters, so r followed that node instead of its complement.

## Fix
One inverter from the hold gate's output drives r. The sense node's starve switch now
takes its gate from the hold gate's output directly, which is already the complement of r.
