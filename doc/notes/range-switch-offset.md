# Offset after a range change under a tone

## What failed
`make model-switching` toggles the range pin while a 1 kHz tone runs. After a switch to the high
range with 250 mVrms of output, the output kept an offset of up to 0.3 V, and the tone stayed
more than 0.1 dB below its settled level for the whole 20 ms record in 6 of 8 cases at tt and
slow_cold and 4 of 8 at fast_hot (`doc/model.md`, section Range switching, model parameters from
the `model` bench of commit 93416b7).

## Cause
The settle window shorts R_B, R_F and R_G while the tone keeps moving the microphone source. At
the release the microphone node and C_F start again from that instant, so the output carries the
new gain times the source voltage at the release. The offset decays with R_F C_F, 5 s in the high
range at tt and 160 s at slow_cold, and with the tone's peak it reaches into the compression.

## Fix
None in this design. The range pin changes the gain cleanly only in quiet passages, or when the
release falls near a zero crossing of the signal. A fix needs a release timed to the signal or a
faster recovery of R_F after settle. Review row 31 keeps the finding, and the model's switching
run is the test that shows it; transistor runs of the switch were not made.
