# Model oscillator stalled near its knee

## Failure

In the first cold start of the model around the controller, every search count read zero and the search ended in band 7 with cal_fail set, although vc had reached the preset voltage of 0.357 V.

## Cause

The ring is stopped at vc = 0 on transistors (the oscillator bench reads 0 Hz in band 0 at tt), so the fitted F_MIN is zero. The first model scheduled each half cycle from the frequency at its start. As vc crossed the knee on its way up, the frequency was 32 kHz, and the next edge was placed 15 us later, so the ring never saw the preset voltage.

## Fix

The oscillator integrates its phase in ring cycles at the frequency of the moment and looks at vc again at least every 100 ps. A half cycle shorter than that (above 5 GHz) costs no extra events.
