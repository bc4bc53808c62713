# Settle level shifter at slow_cold

## What failed
With an hv inverter making the complement of `settle`, the operating point at slow_cold failed
with ngspice reporting trouble at that inverter's output.

## Cause
An hv NMOS at 1.08 V and -40 C is barely on, so the inverter that feeds the pull-downs of the
vmic latch had almost no drive.

## Fix
The inverter is made of lv devices. Only the latch, its pull-downs and the switches it drives
are hv, since only they see vmic or touch a teraohm node.
