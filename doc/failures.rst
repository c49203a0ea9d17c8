Design failures
===============

Each failure met while the design was built is kept here with its cause and
its fix.

First OTA waveform peak from DAC feedthrough
--------------------------------------------

The swing bench at typ (-3 dBFS, 4.4 kHz) gave a settled first-OTA peak of
0.41 FS but a waveform peak of 1.16 FS. At p2d the Cs1 bottom plate stepped by
up to 0.77 V per side within nanoseconds, and the capacitive divider of Cs1,
Ci1 and the small output load threw the output the wrong way before the OTA,
limited to about 2 uA of output current, could slew back.

A load of five 5x5 um MIM units on each output (the divider then passes a
quarter of the step) brought the waveform peak to 0.73 FS. A shared DAC
resistor of 186 kohm (four res_high_po segments) between the reference
switches and the Cs1 bottom plate then spreads the charge over about 30 ns, so
the OTA tracks it, and the waveform peak fell to 0.45 FS with the settled peak
at 0.41 FS. The resistor is shared by both references so that the slower edge
stays linear, and the charge left on Cs1 at the end of p2d (under 1e-3) only
scales a1.

SNDR read low from the mean of a short record
---------------------------------------------

The first sine run at typ read 46.9 dB, all of its noise in bin 0. The 1024
bits summed to 2, so their plain mean was 2/1024, and subtracting it before
the Hann window left a windowed step whose energy fell in bin 0, 47 dB below
the signal. The ideal loop shows the same 46.9 dB whenever its record does not
sum to zero. The SNDR now removes the windowed mean, which leaves bin 0 empty,
and the same run reads 71.0 dB. Test meas-2.3b keeps the case.

Supply rejection floor from the nominal integrator gain
-------------------------------------------------------

The supply bench rebuilt the integrator input with the nominal a1 of 0.3. The
transistor integrator has an a1 about 2% lower, so u[n] kept 2% of the
bitstream, and with mismatch the first-order loop's idle tones fell near
16 kHz. A run with no supply tone at all read 45.7 dB in the worst of four
mismatch samples. The bench now fits a1 together with the tone (steps
regressed on V[n], a DC term and the 16 kHz sine and cosine), and the same
quiet run reads 55.3 dB or better. Test meas-5.2 keeps the case.
