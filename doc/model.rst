Edge model
==========

The model is not built yet. This note holds the rules of its comparison with the
transistors.

Agreement on the phase step
---------------------------

Both runs start at the same band and vctrl with the same initial phase error, and the
detector phase error is taken once a reference cycle. Each run's own settled mean (the
mean over its last 50 cycles) is subtracted from its phase error before the rms values
are taken, because a static offset common to both runs cancels in the numerator but
inflates the denominator. With a 12.5 ps offset over 389 cycles a 27 % disagreement on
the step would otherwise read 20 %.

Agreement is the rms of the model's error minus the transistors', over the rms of the
transistors', from the step to the end of the run, with both offsets removed. The
difference of the two static offsets is printed as a figure of its own.
